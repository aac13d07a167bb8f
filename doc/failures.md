# Design failures

Each failure met while designing, with its cause and its fix (or why it is still open). Figures
come from schematic runs of the named bench or block deck at the named corner.

## zv_ccii (the compensated CCII+)

1. **No headroom with bodies at the rails.** A first count of the stack with every body at its
   rail put the PMOS x device's gate near 0.2 V at x = 2.25 V (the 5 V PMOS needs 2.08 V of
   |Vgs| at 2.25 V of source-body bias, against 1.48 V at none; device runs at tt).
   Cause: the g5v0d10v5 devices' body effect (about +0.56 V of Vgs at 2.25 V).
   Fix: every device of both signal paths has its body on its own source (PMOS in own
   n-wells, NMOS in isolated p-wells), the design review's second option for DR8.
2. **Systematic x - y of +10.7 mV at ff_hot and -5.2 mV at ss_cold, beta 0.980** (first
   cut, block deck, x open). Cause: the follower ran at Vds 3.4 V against its matching diode's
   Vds = Vgs (DIBL and channel-length modulation), and the follower current is a difference of
   an N-mirror and a P-mirror copy whose references ran at unequal Vds. Fix: a bootstrap
   cascode on each follower (gate on the chain's top node) so the follower runs at Vds = Vgs,
   and wide-swing cascodes on every source and both references. Then x - y stayed within
   1.9 mV at all five corners and beta rose to 0.991 to 0.996.
3. **Systematic x - y of 48 mV at ff_hot after enlarging the references.** Cause: the
   references were lengthened to L = 4 while the sources stayed at L = 2, so the mirror
   ratios moved with the threshold's length dependence. Fix: every mirror device of the
   follower currents at L = 4; x - y within 1.2 mV at all five corners (ccii bench).
4. **Offset sigma 4.36 mV against 2.5 mV** (offset bench, 30 samples, tt). Cause: the
   N-to-P reference transfer (MNRa 20 um2, MPR 50 um2) sets the ratio of the P sources to the
   N sinks, and its mismatch moves both follower currents in the same direction. Fix: the P
   reference runs at 100 uA in MNRa 80/4 and MPR 200/4; sources at L = 4 with twice the width.
   Sigma 2.23 mV (met, with little margin; the plan's budget of 1.6 mV is not reached).

## zv_cfol and the loop

5. **Stage-2 phase margin 22.8 deg at code 35** (loop bench, tt; stage-2 Zf 4.6 kohm).
   Cause: slow non-dominant poles: the z mirrors at L = 2 and the output follower's devices at
   L = 1 put excess phase of 68 deg at the 65 MHz crossover. Fix: z mirrors at L = 1 (+13 deg),
   output follower at L = 0.5 with half the width (+16 deg), stage-2 Zf raised to 5.5 kohm:
   58 deg at tt, 54 deg at ff_hot (the worst of the three corners run).
6. **Output stage quiescent current 620 uA instead of 250 uA** after the move to L = 0.5.
   Cause: the output devices run at a larger Vds than the diodes they match, and at L = 0.5
   DIBL lowers their threshold. Fix: output pair narrowed to 2.7 x the diodes (about 330 uA);
   an OFC draws 2.69 mA instead of 3.29 mA.
7. **Netlist rejected: device already exists.** Cause: ngspice names are not case-sensitive, so
   the replica XMNr clashed with the reference XMNR. Fix: replicas renamed XMNo4 and XMPo4.

## The ladders and the bandwidth ratio (open)

8. **Bandwidth at 6 dB of 124 MHz against 19 MHz at 41 dB (ratio 0.155 against 0.5)** (bw
   bench, tt). Cause: the X node's capacitance C_X. Its current is sensed like the loop's error
   current, which puts a zero at G/(2 pi C_X Zf) in the closed-loop gain. On the low-gain taps
   the sense resistance is large (Rs about 3.7 kohm at G = 2, 5.2 kohm at G = 1), so that zero
   falls near the pole and the gain stays near 6 dB well past the loop's crossover. At 41 dB
   the tap's Rs is a few ohm and the zero is far away.
   Attempt 1 (recorded here): junction geometry of multi-finger devices instead of
   single-finger perimeters, and a 36 dB switch of 200/440 um. Ratio 0.26 (bw 18.8 / 71.7 MHz),
   still unmet. A smaller switch at 40/80 um changed little (0.27) and cost bandwidth at 41 dB,
   so the large switch was kept.
   Open: C_X is mostly the x devices and the sense switches on X. A fix must either make C_X
   much smaller than G·Cp on the low-gain taps, or cancel the zero. The row stays in
   signoff/pending with its figures.

## Benches

9. **Function bench: W2 65 mV from its final DC 1 us after fs fell** (first form, tt). Cause:
   the tone was running, and Cc keeps the tone's value at the instant fs opens. That is no
   settling error, and it decays with Rb·Cc. Fix: W2's settling (DR4) is judged in a second,
   tone-free run of the same loads.

## From the block designs

10. **Bias: start-up pull-up rejected ("incomplete or empty netlist").** Cause: the
    pfet_g5v0d10v5 model bins stop at L = 20.2 um. Fix: four 0.42/20 pfets in series.
11. **Bias: gm·R of 0.74 to 0.79 instead of about 1.** Cause: body effect on the K devices
    (about 0.14 V of source voltage). Fix: their bodies on their sources (isolated p-well):
    1.02 to 1.08 over the five corners.
12. **Bias: current moved 1.8% from 4.5 to 5.5 V.** Cause: the K side's drain followed vdd.
    Fix: a cascode on the K side; 0.5% now.
13. **Gain logic testbench: outputs unknown at the first check.** Cause: rst_n started at 0, so
    the asynchronous reset never saw a falling edge. Fix: rst_n starts unknown and falls at 1 ns.
14. **d_cosim: no output ever changed.** Cause: the Verilog was compiled without a timescale,
    so Icarus advanced in 1 s steps. Fix: `timescale 1ns/1ps` in both files.
15. **Latch check in the logic test passed a latch.** Cause: the cell pattern did not match
    yosys's upper-case latch cell names. Fix: the pattern lists $_DLATCH*, $_SR_*, $dlatch*,
    $adlatch and $sr.
