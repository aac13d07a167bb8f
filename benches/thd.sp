* Zarvia THD bench: 1 MHz tone at 0.8 Vpp nominal output (0.4 V / 10^(41/20) = 3.565 mV at
* the source), code 35 (41 dB), transient on the schematic's transistors (row thd).
* Harmonics 2 to 9 over the 8 whole periods from 4 to 12 us (the interstage coupling has
* settled from the operating point by then). Writes thd_out.txt (t, vout - vcm; t, W1 -
* vcm) sampled every 1 ns; benches/post/zvpost.py thd.
.param code=35 vin_ac=0 vin_amp=3.565m fin=1meg rcm=10 tone_td=0
.include benches/inc/dut.inc
.include benches/inc/lines.inc
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
.include ip/vga.spice
.control
set num_threads=1
shell rm -f thd_out.txt
tran 1n 12u 3.9u 2n
linearize v(vout) v(vcm) v(xdut.w1)
let vo = v(vout) - v(vcm)
let w1 = v(xdut.w1) - v(vcm)
wrdata thd_out.txt vo w1
.endc
.end
