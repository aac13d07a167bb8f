# Review table

The findings of the plan's design review (the design review of the plan, findings DR1 to
DR8). For each one: where it is handled, the bench or test that shows it, and its last
result. Unless said otherwise, results come from the schematic (no layout exists yet), from
`signoff run signoff/vga.toml` in the CI check of a clean clone on 2026-12-24 (the row benches, all five corners) or from
`signoff sim signoff/vga.toml BENCH --corner C` (block benches). A miss stays listed as a miss.

| finding | handled in | shown by | last result |
|---|---|---|---|
| DR1: stage 1's systematic offset x 63 drives W1 to a rail at the temperature ends | ip/ccii.spice: compensated translinear CCII+, same-type Vgs differences at equal density, bootstrap cascodes on the followers, wide-swing cascoded sources; cascoded z mirrors | gain bench, figure gain.w1_dc_v (W1 - vcm at codes 30 and 35); ccii bench, vos_mv; the gain, thd and function rows at every corner | w1_dc_v 0.030 to 0.120 V over the five corners (budget 0.4 V); ccii bench x - y 0.04 to 0.89 mV over the five corners; gain, thd and function rows met at every corner. With 3 sigma: the offset bench's 30 samples give sigma(W1) = 121 mV at tt (mismatch runs only at tt). So 0.12 V systematic at ff_hot plus 3 x 121 mV, added by hand, reaches about 0.48 V: **over the 0.4 V budget** |
| DR2: a single-pole model with open-loop Cp misses the bandwidth | the model (not built yet) | the model bench (not built yet) | **not built**: stands in signoff/pending (model, model_bw) |
| DR3: vcm carries the string-1 return and z replica currents | ip/vga.spice: z of both OFCs to vdd; ip/lad1.spice: the string's own vcm line with 0.1 ohm of estimated metal; benches/inc/dut.inc: source referred to the bench's vcm, output read against it | gain bench: all 36 codes again with the bench's vcm behind 50 ohm (figures err_vcm50_db, step_err_vcm50_db) | the 50 ohm run moves the gain error by at most 0.0005 dB at every corner (err_db 0.129 to 0.201 dB against err_vcm50_db 0.129 to 0.201 dB) |
| DR4: a coarse change steps W1's DC and Cc passes it on | ip/cc.spice: fast-settle switch from Y2 to vcm closed by fs; rtl/gain_ctrl.sv: fs for 32 clocks after each c1 change and after reset | function bench, tone-free part (codes 0 -> 30 -> 24): figure w2_settle_mv, W2's distance from its final DC 1 us after fs falls | 0.03 to 0.09 mV at every corner (1% of 0.4 V is 4 mV) |
| DR5: with 5 V up before 1.8 V the level shifters are undefined | ip/sw.spice: latch decided by asymmetric MIM capacitors, a vddd-gated series device and uneven sizing; zv_sw0 (on) at each ladder's lowest tap; rtl/gain_ctrl.sv: binary registers, asynchronous reset | startup bench: four runs (1 us and 100 us vdd ramps, vdd first or vddd first), taps on each ladder when vdd passes 3 V (tap_err), W1 and W2 at the end; sw bench: off_at_vddd0, supply_order_ok | tap_err 0 at every corner (one tap a ladder in every run); start-up 0.70 to 1.00 us; sw bench off_at_vddd0 = 1 at every corner. The latch holds its last state if vddd falls later with vdd up (sw bench, hold_after_vddd_loss = 1) |
| DR6: make-before-break that needs a second clock edge leaves two taps on | rtl/gain_ctrl.sv: all lines from one clock edge; ip/sw.spice: turn-on 0.7 to 1.2 ns, turn-off 2.4 to 4.5 ns | function bench: X-node excursions in the 0.5 us after each load (x1_exc_mv, x2_exc_mv); sw bench: overlap_ns (never a gap); the logic bench's clock-stopped case (not built yet) | sw bench overlap 1.5 to 4.5 ns, never negative, at every corner; X1 up to 67 to 360 mV and X2 up to 81 to 197 mV in the 0.5 us after a load, short spikes at the switch edges, with the gain right 2 us later (function row met at every corner); logic bench case **not built** (pending, logic_bench) |
| DR7: the offset budget counted only the followers | ip/ccii.spice: every mirror of the follower currents at L = 4 and wide-swing cascoded; the N-to-P reference at 100 uA in 320 and 800 um2 devices; matched devices as separate instances | offset row (30 fixed-seed samples, tt); the offset bench prints each sample's W1 DC | sigma 1.89 mV (row met, limit 2.5 mV; the plan's 1.6 mV budget **not reached**); sigma(W1 DC) 121 mV |
| DR8: the follower's gain and distortion had no budget | ip/ccii.spice: bootstrap cascodes (follower gds out of beta), bodies on sources (body effects cannot differ) | ccii bench: beta, thd_db at 0.45 Vpp, rx_ohm; the gain and thd rows | ccii bench over the five corners: beta 0.991 to 0.996 (budget 0.985), THD -72.6 (ss_hot) to -91.2 dB at 0.45 Vpp (budget -55 dB), rx 80 to 124 ohm at 1 MHz and 115 to 231 ohm at 100 MHz (ideal 25 uA bias); gain and thd rows met at every corner |
