* Zarvia IF VGA: the gain select logic for benches (rtl/gain_ctrl.sv in ngspice's d_cosim)
* pins in the 1.8 V domain; vddd is the interface's pin, nothing inside draws from it
.subckt zv_ctl clk rst_n load gain0 gain1 gain2 gain3 gain4 gain5
+  g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs clamp vddd

* inputs: one threshold at vddd/2 (in_low = in_high: no unknown band; in Verilog 0 -> x and
* x -> 1 are both rising edges), 50 ps of buffer delay; module pin order, MSB first
ain [clk rst_n load gain5 gain4 gain3 gain2 gain1 gain0]
+   [d_clk d_rst_n d_load d_g5 d_g4 d_g3 d_g2 d_g1 d_g0] zv_ctl_in
.model zv_ctl_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}
+   rise_delay=50p fall_delay=50p)

* build first, in the project root: iverilog -g2012 -s gain_ctrl_cosim -o
*   build/rtl/gain_ctrl.vvp rtl/gain_ctrl.sv rtl/gain_ctrl_cosim.sv
* $ROOT: signoff replaces it here too (it inlines this file into the run deck and links the
*   .vvp into the run folder; seen in signoff sim)
* outputs 0.5 ns after the clock crossing: a sky130hd clock-to-Q (0.28 to 0.35 ns, dfrtp_1,
*   tt Liberty) plus one decode gate; an estimate, not a routed netlist's timing
* rst_n low at t = 0 resets at once (Icarus starts its inputs at 0; fs high 0.5 ns in); the
*   first load is taken on the third clock edge after rst_n rises, fs falls on the 34th
* XSPICE devices make ngspice reduce trtol to 1 (its log says so)
actl [d_clk d_rst_n d_load d_g5 d_g4 d_g3 d_g2 d_g1 d_g0]
+    [d1_0n d1_1 d1_2 d1_3 d1_4 d1_5 d2_0n d2_1 d2_2 d2_3 d2_4 d2_5 d_fs d_clamp] zv_ctl_logic
.model zv_ctl_logic d_cosim simulation="ivlng"
+   sim_args=["$ROOT/build/rtl/gain_ctrl.vvp"] delay=0.5n

* outputs 0 / {vddd}, 0.1 ns edges: the corner's vddd parameter, not the pin, so a bench
* that ramps vddd drives the lines itself. out_undef (vddd/2) would show an unknown output;
* none comes before the first reset: the lines read low until then (d_cosim starts its
* outputs at 0; seen with rst_n high for the first 30 ns)
aout [d1_0n d1_1 d1_2 d1_3 d1_4 d1_5 d2_0n d2_1 d2_2 d2_3 d2_4 d2_5 d_fs d_clamp]
+    [o1_0n o1_1 o1_2 o1_3 o1_4 o1_5 o2_0n o2_1 o2_2 o2_3 o2_4 o2_5 o_fs o_clamp] zv_ctl_out
.model zv_ctl_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd}
+   t_rise=0.1n t_fall=0.1n input_load=1f)

* 1 kohm: source impedance of a small level-shifter driver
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
