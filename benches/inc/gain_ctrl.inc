* Zarvia IF VGA: the gain select logic for benches (rtl/gain_ctrl.sv run by Icarus
* inside ngspice's d_cosim), at its pins: analog inputs and outputs in the 1.8 V domain.
*
* Build the compiled logic first (the project root):
*   iverilog -g2012 -s gain_ctrl_cosim -o build/rtl/gain_ctrl.vvp rtl/gain_ctrl.sv rtl/gain_ctrl_cosim.sv
*
* $ROOT in the .model line below: signoff replaces it here too (it inlines this file
*   into the run deck and links the .vvp into the run folder; seen in signoff sim).
* Inputs: one threshold at vddd/2 (in_low = in_high: no unknown band, since in Verilog
*   0 -> x and x -> 1 are both rising edges), 50 ps of input buffer delay.
* Logic: registered outputs 0.5 ns after the clock crossing (d_cosim delay), about a
*   sky130hd clock-to-Q (0.28 to 0.35 ns, dfrtp_1, tt Liberty) plus one decode gate;
*   an estimate, not a routed netlist's timing.
* Outputs: 0 / {vddd} with 0.1 ns edges (dac_bridge), then 1 kohm in series to each pin
*   as the source impedance of a small level-shifter driver. The high level is the
*   corner's vddd parameter, not the vddd pin: a bench that ramps vddd must drive the
*   lines itself. out_undef (vddd/2) would show an unknown output; none is sent
*   before the first reset: the lines read low until then (seen with rst_n high
*   for the first 30 ns), since d_cosim starts its outputs at 0.
* rst_n low at t = 0 resets the logic at once (Icarus starts its inputs at 0;
*   fs is high 0.5 ns in).
* The first load is taken on the third clock edge after rst_n rises (reset release
* synchroniser); fs falls on the 34th.
*
* The vddd pin is the interface's; nothing inside draws current from it.
* ngspice reduces trtol to 1 in any deck with XSPICE devices (its log says so).
*
* Pin order of the wrapped module (rtl/gain_ctrl_cosim.sv), most significant first:
*   in  [clk rst_n load gain5 gain4 gain3 gain2 gain1 gain0]
*   out [g1_0n g1_1 .. g1_5 g2_0n g2_1 .. g2_5 fs clamp]

.subckt zv_ctl clk rst_n load gain0 gain1 gain2 gain3 gain4 gain5
+  g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs clamp vddd

ain [clk rst_n load gain5 gain4 gain3 gain2 gain1 gain0]
+   [d_clk d_rst_n d_load d_g5 d_g4 d_g3 d_g2 d_g1 d_g0] zv_ctl_in
.model zv_ctl_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}
+   rise_delay=50p fall_delay=50p)

actl [d_clk d_rst_n d_load d_g5 d_g4 d_g3 d_g2 d_g1 d_g0]
+    [d1_0n d1_1 d1_2 d1_3 d1_4 d1_5 d2_0n d2_1 d2_2 d2_3 d2_4 d2_5 d_fs d_clamp] zv_ctl_logic
.model zv_ctl_logic d_cosim simulation="ivlng"
+   sim_args=["$ROOT/build/rtl/gain_ctrl.vvp"] delay=0.5n

aout [d1_0n d1_1 d1_2 d1_3 d1_4 d1_5 d2_0n d2_1 d2_2 d2_3 d2_4 d2_5 d_fs d_clamp]
+    [o1_0n o1_1 o1_2 o1_3 o1_4 o1_5 o2_0n o2_1 o2_2 o2_3 o2_4 o2_5 o_fs o_clamp] zv_ctl_out
.model zv_ctl_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd}
+   t_rise=0.1n t_fall=0.1n input_load=1f)

* source impedance of each driver
r1_0n o1_0n g1_0n 1k
r1_1  o1_1  g1_1  1k
r1_2  o1_2  g1_2  1k
r1_3  o1_3  g1_3  1k
r1_4  o1_4  g1_4  1k
r1_5  o1_5  g1_5  1k
r2_0n o2_0n g2_0n 1k
r2_1  o2_1  g2_1  1k
r2_2  o2_2  g2_2  1k
r2_3  o2_3  g2_3  1k
r2_4  o2_4  g2_4  1k
r2_5  o2_5  g2_5  1k
rfs   o_fs  fs    1k
rcl   o_clamp clamp 1k

.ends zv_ctl
