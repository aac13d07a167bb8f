* Zarvia function bench: the whole IP on transistors, the gain logic loading codes
* tone from 11 us: 1 MHz, 3.565 mV (0.8 Vpp out at 41 dB)
.param code=0 vin_ac=0 vin_amp=3.565m fin=1meg rcm=10 tone_td=11u
.include benches/inc/dut.inc
* the gain logic: rtl/gain_ctrl.sv in ngspice's d_cosim
.include benches/inc/gain_ctrl.inc
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
.include ip/vga.spice
* ---- the logic and its 1.8 V-domain stimulus (0.1 ns edges) ----
XCTL clk rst_n lds gs0 gs1 gs2 gs3 gs4 gs5 g1_0n g1_1 g1_2 g1_3 g1_4 g1_5
+    g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs clamp vddd zv_ctl
* the clock runs where the logic works and is stopped between (its outputs are registered
* and hold; the logic bench stops it right after a load too): from reset through the first
* load (100 periods), then 50 periods from 47.5 ns before each later load, past fs's 32.
* One pulse train a window, in series; every edge stays on the 10 ns grid of a free clock.
VCK0  ck0   0   PULSE(0 {vddd} 2.5n 0.1n 0.1n 4.9n 10n 100)
VCK1  ck1   ck0 PULSE(0 {vddd} 3952.5n 0.1n 0.1n 4.9n 10n 50)
VCK2  ck2   ck1 PULSE(0 {vddd} 7452.5n 0.1n 0.1n 4.9n 10n 50)
VCK3  ck3   ck2 PULSE(0 {vddd} 10952.5n 0.1n 0.1n 4.9n 10n 50)
VCK4  ck4   ck3 PULSE(0 {vddd} 14452.5n 0.1n 0.1n 4.9n 10n 50)
VCK5  ck5   ck4 PULSE(0 {vddd} 17952.5n 0.1n 0.1n 4.9n 10n 50)
VCK6  ck6   ck5 PULSE(0 {vddd} 21452.5n 0.1n 0.1n 4.9n 10n 50)
VCK7  ck7   ck6 PULSE(0 {vddd} 24952.5n 0.1n 0.1n 4.9n 10n 50)
VCK8  ck8   ck7 PULSE(0 {vddd} 28452.5n 0.1n 0.1n 4.9n 10n 50)
VCK9  ck9   ck8 PULSE(0 {vddd} 31952.5n 0.1n 0.1n 4.9n 10n 50)
VCK10 clk   ck9 PULSE(0 {vddd} 35452.5n 0.1n 0.1n 4.9n 10n 50)
VRST  rst_n 0 PWL(0 0 0.1u 0 0.1001u {vddd})
VGB0 gs0 0 PWL(0 0 21.45u 0 21.4501u {vddd} 28.45u {vddd} 28.4501u 0 31.95u 0 31.9501u {vddd})
VGB1 gs1 0 PWL(0 0 3.95u 0 3.9501u {vddd} 7.45u {vddd} 7.4501u 0 14.45u 0 14.4501u {vddd}
+ 17.95u {vddd} 17.9501u 0 21.45u 0 21.4501u {vddd} 24.95u {vddd} 24.9501u 0 28.45u 0
+ 28.4501u {vddd} 31.95u {vddd} 31.9501u 0)
VGB2 gs2 0 PWL(0 0 3.95u 0 3.9501u {vddd} 7.45u {vddd} 7.4501u 0 14.45u 0 14.4501u {vddd}
+ 17.95u {vddd} 17.9501u 0 24.95u 0 24.9501u {vddd} 35.45u {vddd} 35.4501u 0)
VGB3 gs3 0 PWL(0 0 3.95u 0 3.9501u {vddd} 10.95u {vddd} 10.9501u 0 14.45u 0 14.4501u {vddd}
+ 21.45u {vddd} 21.4501u 0 24.95u 0 24.9501u {vddd} 28.45u {vddd} 28.4501u 0)
VGB4 gs4 0 PWL(0 0 3.95u 0 3.9501u {vddd} 10.95u {vddd} 10.9501u 0 14.45u 0 14.4501u {vddd}
+ 21.45u {vddd} 21.4501u 0 24.95u 0 24.9501u {vddd} 28.45u {vddd} 28.4501u 0 35.45u 0
+ 35.4501u {vddd})
VGB5 gs5 0 PWL(0 0 21.45u 0 21.4501u {vddd} 24.95u {vddd} 24.9501u 0)
VLOAD lds 0 PWL(0 0 0.5u 0 0.5001u {vddd} 0.52u {vddd} 0.5201u 0 4u 0 4.0001u {vddd}
+ 4.02u {vddd} 4.0201u 0 7.5u 0 7.5001u {vddd} 7.52u {vddd} 7.5201u 0 11u 0 11.0001u {vddd}
+ 11.02u {vddd} 11.0201u 0 14.5u 0 14.5001u {vddd} 14.52u {vddd} 14.5201u 0 18u 0
+ 18.0001u {vddd} 18.02u {vddd} 18.0201u 0 21.5u 0 21.5001u {vddd} 21.52u {vddd} 21.5201u 0
+ 25u 0 25.0001u {vddd} 25.02u {vddd} 25.0201u 0 28.5u 0 28.5001u {vddd} 28.52u {vddd}
+ 28.5201u 0 32u 0 32.0001u {vddd} 32.02u {vddd} 32.0201u 0 35.5u 0 35.5001u {vddd}
+ 35.52u {vddd} 35.5201u 0)
.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu
shell rm -f func_out.txt func_exc.txt func_sched.txt
* func_sched.txt: code, load time, tone on; a load every 3.5 us
* to 11 us, no tone: codes 0 -> 30 -> 24, for W2's drift from 1-2 us to about 2-3 us after fs
* falls (a coarse change steps W1's DC and Cc passes it on; with a tone, Cc would keep the
* tone's value at the instant fs opens, which is no settling error)
* from 11 us, with the tone: 0, 30, 24, 35, 29, 6, 5, 17, across both ladders' boundaries;
* each gain: vout over vin amplitude over the two whole periods ending 0.1 us before the
* next load (at least 1 us after fs falls)
echo "0 0.5e-6 0" > func_sched.txt
echo "30 4.0e-6 0" >> func_sched.txt
echo "24 7.5e-6 0" >> func_sched.txt
echo "0 11.0e-6 1" >> func_sched.txt
echo "30 14.5e-6 1" >> func_sched.txt
echo "24 18.0e-6 1" >> func_sched.txt
echo "35 21.5e-6 1" >> func_sched.txt
echo "29 25.0e-6 1" >> func_sched.txt
echo "6 28.5e-6 1" >> func_sched.txt
echo "5 32.0e-6 1" >> func_sched.txt
echo "17 35.5e-6 1" >> func_sched.txt
* one transient: the co-simulation cannot be run twice in a deck; only the nodes that the
* figures use are kept
save v(vin) v(vcm) v(vout) v(xdut.x1) v(xdut.x2) v(xdut.y2) v(fs) v(vddd)
tran 1n 39u 0 2n
* func_exc.txt: X1 and X2 excursions on the solver's own points, before the print grid (a
* spike at a switch edge can be narrower than 1 ns)
let ex1r = v(xdut.x1) - v(vin)
let ex2r = v(xdut.x2) - v(xdut.y2)
wrdata func_exc.txt ex1r ex2r
linearize v(vin) v(vcm) v(vout) v(xdut.x1) v(xdut.x2) v(xdut.y2) v(fs) v(vddd)
* func_out.txt, on the 1 ns grid: vin, vout, X1 and X2 excursions (the figures take them
* from func_exc.txt, in the 0.5 us after each load: the tap switches' make before break),
* fs; benches/post/zvpost.py function (function_tt, function)
let vi = v(vin) - v(vcm)
let vo = v(vout) - v(vcm)
let ex1 = v(xdut.x1) - v(vin)
let ex2 = v(xdut.x2) - v(xdut.y2)
let fsn = v(fs)/v(vddd)
wrdata func_out.txt vi vo ex1 ex2 fsn
.endc
.end
