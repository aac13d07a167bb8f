* Zarvia IF VGA: gain select logic at its pins (zv_ctl, Icarus in d_cosim)

* needs build/rtl/gain_ctrl.vvp (command in benches/inc/gain_ctrl.inc)
.include benches/inc/gain_ctrl.inc

vddd vddd 0 {vddd}

* clock 100 MHz, rising crossings at 2.5 + 10k ns; inputs change on falling crossings and
* reach each pin through 50 ohm with 2 fF (a sky130hd input: 1.7 to 1.8 fF, tt Liberty)
vclk clk_s 0 pulse(0 {vddd} 2.45n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 50
cclk clk 0 2f

* rst_n low until 57.5 ns
vrst rst_s 0 pwl(0 0 57.45n 0 57.55n {vddd})
rrst rst_s rst_n 50
crst rst_n 0 2f

* loads, one clock wide: code 0 at 102.5 ns, 30 at 602.5, 24 at 1102.5, 35 at 1602.5,
* 40 at 2102.5, 5 at 2602.5
vld ld_s 0 pwl(0 0 97.45n 0 97.55n {vddd} 107.45n {vddd} 107.55n 0
+  597.45n 0 597.55n {vddd} 607.45n {vddd} 607.55n 0
+  1097.45n 0 1097.55n {vddd} 1107.45n {vddd} 1107.55n 0
+  1597.45n 0 1597.55n {vddd} 1607.45n {vddd} 1607.55n 0
+  2097.45n 0 2097.55n {vddd} 2107.45n {vddd} 2107.55n 0
+  2597.45n 0 2597.55n {vddd} 2607.45n {vddd} 2607.55n 0)
rld ld_s load 50
cld load 0 2f

* gain bits of 0, 30, 24, 35, 40, 5, each set 5 ns before its load
vg5 g5_s 0 pwl(0 0 1597.45n 0 1597.55n {vddd} 2597.45n {vddd} 2597.55n 0)
vg4 g4_s 0 pwl(0 0 597.45n 0 597.55n {vddd} 1597.45n {vddd} 1597.55n 0)
vg3 g3_s 0 pwl(0 0 597.45n 0 597.55n {vddd} 1597.45n {vddd} 1597.55n 0
+  2097.45n 0 2097.55n {vddd} 2597.45n {vddd} 2597.55n 0)
vg2 g2_s 0 pwl(0 0 597.45n 0 597.55n {vddd} 1097.45n {vddd} 1097.55n 0
+  2597.45n 0 2597.55n {vddd})
vg1 g1_s 0 pwl(0 0 597.45n 0 597.55n {vddd} 1097.45n {vddd} 1097.55n 0
+  1597.45n 0 1597.55n {vddd} 2097.45n {vddd} 2097.55n 0)
vg0 g0_s 0 pwl(0 0 1597.45n 0 1597.55n {vddd} 2097.45n {vddd} 2097.55n 0
+  2597.45n 0 2597.55n {vddd})
rg5 g5_s gain5 50
rg4 g4_s gain4 50
rg3 g3_s gain3 50
rg2 g2_s gain2 50
rg1 g1_s gain1 50
rg0 g0_s gain0 50
cg5 gain5 0 2f
cg4 gain4 0 2f
cg3 gain3 0 2f
cg2 gain2 0 2f
cg1 gain1 0 2f
cg0 gain0 0 2f

xctl clk rst_n load gain0 gain1 gain2 gain3 gain4 gain5
+  g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs clamp vddd zv_ctl

* the next stage: 50 fF a line
cl1_0n g1_0n 0 50f
cl1_1  g1_1  0 50f
cl1_2  g1_2  0 50f
cl1_3  g1_3  0 50f
cl1_4  g1_4  0 50f
cl1_5  g1_5  0 50f
cl2_0n g2_0n 0 50f
cl2_1  g2_1  0 50f
cl2_2  g2_2  0 50f
cl2_3  g2_3  0 50f
cl2_4  g2_4  0 50f
cl2_5  g2_5  0 50f
clfs   fs    0 50f
clcl   clamp 0 50f

.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu
save v(vddd) v(g1_0n) v(g1_1) v(g1_2) v(g1_3) v(g1_4) v(g1_5)
+  v(g2_0n) v(g2_1) v(g2_2) v(g2_3) v(g2_4) v(g2_5) v(fs) v(clamp)
tran 5n 3200n 0 0.1n

* sample every 5 ns (tstep), 2.5 ns away from each clock crossing; the lines
* settle about 0.7 ns after a crossing. Sample k is at k * 5 ns.
linearize v(vddd) v(g1_0n) v(g1_1) v(g1_2) v(g1_3) v(g1_4) v(g1_5)
+  v(g2_0n) v(g2_1) v(g2_2) v(g2_3) v(g2_4) v(g2_5) v(fs) v(clamp)
let th = v(vddd)[0] / 2
let on1 = (v(g1_0n) lt th) + (v(g1_1) gt th) + (v(g1_2) gt th) + (v(g1_3) gt th)
+  + (v(g1_4) gt th) + (v(g1_5) gt th)
let on2 = (v(g2_0n) lt th) + (v(g2_1) gt th) + (v(g2_2) gt th) + (v(g2_3) gt th)
+  + (v(g2_4) gt th) + (v(g2_5) gt th)
let c1 = (v(g1_1) gt th) + 2 * (v(g1_2) gt th) + 3 * (v(g1_3) gt th)
+  + 4 * (v(g1_4) gt th) + 5 * (v(g1_5) gt th)
let c2 = (v(g2_1) gt th) + 2 * (v(g2_2) gt th) + 3 * (v(g2_3) gt th)
+  + 4 * (v(g2_4) gt th) + 5 * (v(g2_5) gt th)
* codes loaded: 0 (0,0), 30 (5,0), 24 (4,0), 35 (5,5), 40 -> 35 (5,5), 5 (0,5)
let e1 = 5 * (time gt 602.5n) - (time gt 1102.5n) + (time gt 1602.5n) - 5 * (time gt 2602.5n)
let e2 = 5 * (time gt 1602.5n)
* onehot_err: samples with a ladder not one-hot; code_err: samples whose decoded (c1, c2)
* is not the code loaded
let use = time gt 2.5n
let bad1h = ((on1 ne 1) + (on2 ne 1)) gt 0
let badcode = (bad1h + (c1 ne e1) + (c2 ne e2)) gt 0
let onehot_err = mean(bad1h * use) * length(use)
let code_err = mean(badcode * use) * length(use)

* fs_clocks: the fs pulse after the 0 -> 30 change, in clocks (two samples a clock); the
* window 505..1100 ns holds only that pulse
let fshi = v(fs) gt th
let win = (time gt 502.5n) * (time lt 1100n)
let fs_clocks = mean(fshi * win) * length(win) / 2
* fs_reset_ok: fs high at 30 ns (reset) and 350 ns, low at 595 ns (before the 0 -> 30 load)
let fs_reset_ok = fshi[6] * fshi[70] * (1 - fshi[119])
* clamp_ok: clamp low at 2100 ns (before 40), high at 2105 and 2595, low at 2605 (after 5)
let clhi = v(clamp) gt th
let clamp_ok = (1 - clhi[420]) * clhi[421] * clhi[519] * (1 - clhi[521])
let t_chk = (abs(time[6] - 30n) lt 0.1n) * (abs(time[70] - 350n) lt 0.1n)
+  * (abs(time[119] - 595n) lt 0.1n) * (abs(time[521] - 2605n) lt 0.1n)
if t_chk = 0
  echo "Error: sample grid is not 5 ns"
  let fs_reset_ok = -1
  let clamp_ok = -1
end

* a missing or mismatched .vvp leaves every line low and only warns
* ("mismatched XSPICE/co-simulator input counts"): make that an error
if vecmax(fshi) lt 0.5
  echo "Error: no fs pulse: the logic did not run (build/rtl/gain_ctrl.vvp)"
end

echo "onehot_err = $&onehot_err"
echo "code_err = $&code_err"
echo "fs_clocks = $&fs_clocks"
echo "fs_reset_ok = $&fs_reset_ok"
echo "clamp_ok = $&clamp_ok"
.endc
.end
