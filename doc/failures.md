# Design failures

Each failure met while designing, with its cause and its fix (or why it is still open). Items
1 to 20 are from the schematic; items 21 on say whether a figure is from the schematic or the
extracted cell. Each names where it came from:
- a project bench (its deck in benches/), run with `signoff sim` or `signoff run` at the named
  corner, sometimes on an earlier state of the blocks;
- a variant: the project's files copied outside the repository with one named change, run
  with `signoff sim` (marked "variant"; rerun by making that change);
- or a scratch deck, which was a throw-away ngspice deck not kept in the project. These are
  marked "scratch", and their figures cannot be rerun from the repository.

## zv_ccii (the compensated CCII+)

1. **No headroom with bodies at the rails.** A first count of the stack with every body at its
   rail put the PMOS x device's gate near 0.2 V at x = 2.25 V (the 5 V PMOS needs 2.08 V of
   |Vgs| at 2.25 V of source-body bias, against 1.48 V at none; scratch device deck at tt).
   Cause: the g5v0d10v5 devices' body effect (about +0.56 V of Vgs at 2.25 V).
   Fix: every device of both signal paths has its body on its own source (PMOS in own
   n-wells, NMOS in isolated p-wells), the design review's second option for DR8.
2. **Systematic x - y of +10.7 mV at ff_hot and -5.2 mV at ss_cold, beta 0.980** (first
   cut; scratch block deck, x open, the precursor of the ccii bench). Cause: the follower ran at Vds 3.4 V against its matching diode's
   Vds = Vgs (DIBL and channel-length modulation), and the follower current is a difference of
   an N-mirror and a P-mirror copy whose references ran at unequal Vds. Fix: a bootstrap
   cascode on each follower (gate on the chain's top node) so the follower runs at Vds = Vgs,
   and wide-swing cascodes on every source and both references. Then x - y stayed within
   1.9 mV at all five corners and beta rose to 0.991 to 0.996 (same scratch deck).
3. **Systematic x - y of 48 mV at ff_hot after enlarging the references.** Cause: the
   references were lengthened to L = 4 while the sources stayed at L = 2, so the mirror
   ratios moved with the threshold's length dependence. Fix: every mirror device of the
   follower currents at L = 4; x - y within 1.2 mV at all five corners (scratch block deck).
4. **Offset sigma 4.36 mV against 2.5 mV** (offset bench, 30 samples, tt). Cause: the
   N-to-P reference transfer (MNRa 20 um2, MPR 50 um2) sets the ratio of the P sources to the
   N sinks, and its mismatch moves both follower currents in the same direction. Fix: the P
   reference runs at 100 uA in MNRa 80/4 and MPR 200/4; sources at L = 4 with twice the width.
   Sigma 2.23 mV, then 1.89 mV with the chains at 200 uA (item 8), against the plan's budget
   of 1.6 mV.

## zv_cfol and the loop

5. **Stage-2 phase margin 22.8 deg at code 35** (loop bench, tt; stage-2 Zf 4.6 kohm).
   Cause: slow non-dominant poles: the z mirrors at L = 2 and the output follower's devices at
   L = 1 put excess phase of 68 deg at the 65 MHz crossover. Fix: z mirrors at L = 1 (+13 deg),
   output follower at L = 0.5 with half the width (+16 deg), stage-2 Zf raised to 5.5 kohm:
   58 deg at tt, 54 deg at ff_hot (the loop bench's stage-2 part at code 35 alone, at tt,
   ff_cold and ff_hot). The full loop bench later gave 50.8 deg at ff_hot, the worst corner
   (signoff run, every tap).
6. **Output stage quiescent current 620 uA instead of 250 uA** after the move to L = 0.5.
   Cause: the output devices run at a larger Vds than the diodes they match, and at L = 0.5
   DIBL lowers their threshold. Fix: output pair narrowed to 2.7 x the diodes (about 330 uA);
   an OFC draws 2.69 mA instead of 3.29 mA (scratch deck: one OFC closed on a resistive
   string at 36 dB, tt).
7. **Netlist rejected: device already exists.** Cause: ngspice names are not case-sensitive, so
   the replica XMNr clashed with the reference XMNR. Fix: replicas renamed XMNo4 and XMPo4.

## The ladders and the bandwidth ratio

8. **Bandwidth at 6 dB of 124 MHz against 19 MHz at 41 dB (ratio 0.155 against 0.5)** (bw
   bench, tt, the first cut). Two causes:
   - The X node's capacitance C_X. Its current is sensed like the loop's error current, which
     puts a zero at G/(2 pi C_X Zf) in the closed-loop gain. On the low-gain taps the sense
     resistance is large (Rs about 3.7 kohm at G = 2, 5.2 kohm at G = 1), so the zero falls
     near the pole and the 6 dB gain holds well past the loop's crossover.
   - A dip of about 2.4 dB near 22 MHz at 41 dB (bw bench data, tt). It was first put down to
     the X port's inductive rise times 64; that was wrong (item 21): it was a loop through the
     OFC's shared bias line.

   Attempt 1: junction geometry of multi-finger devices instead of single-finger perimeters,
   and a 36 dB switch of 200/440 um. Ratio 0.26 (bw 18.8 / 71.7 MHz). A 40/80 um switch gave
   0.27 and lost bandwidth at 41 dB, so the large switch was kept. Meanwhile the faster output
   stage and the L = 4 references of items 4 to 6 brought the first full run to 0.498 at
   ff_cold and 0.54 to 0.63 elsewhere. The 41 dB response still dips about 2.4 dB.

   Tried and dropped (bw bench, tt and ff_cold):
   - 3 pF across each diode chain (ideal capacitors, a scratch variant only), to drive the x
     gates at high frequency. The dip deepened (ratio 0.25).
   - A larger Cp (0.5 and 0.7 pF of MIM instead of 0.35). The ratio was met, but bw at 41 dB
     fell to 12 MHz at ss_hot (0.7 pF), too close to the 10 MHz row.

   Attempt 2 (kept): the chains, followers and their sources at twice the current and width
   (200 uA, same density). The x gates see half the impedance: |Zx| at 100 MHz falls to
   158 ohm at tt. Results over the five corners (sim runs):
   - bw_ratio 0.546 to 0.691 (met);
   - bw at 41 dB 44.7 to 99.7 MHz;
   - the dip about 2.1 dB;
   - offset sigma 1.89 mV;
   - power 31.7 mW at tt (from 27.7 mW).

   Then still open (both closed by items 21 to 25):
   - **Margin:** the ratio at ff_cold was 0.546, about 9% over the limit.
   - **The dip** was still about 2.1 dB.
   - **Power** is over the plan's 25 mW budget. The row's limit is 35 mW.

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
16. **Switch: zv_sw0 came up off at every corner.** Cause: a 12 um PMOS gate on the node that
    must stay low coupled it to vdd during the ramp. Fix: a small buffer on that node, and
    asymmetric 32 fF MIMs that decide the latch as vdd rises.
17. **Switch: 4 of 80 mismatch samples of zv_sw came up on** (ss_cold, 100 us ramp, after its
    latch was made weaker for speed). Cause: the sizing asymmetry alone was about 2x in current,
    below the PMOS mismatch. Fix: a series NMOS gated by vddd in the keeper of the node that
    must come up high; the MIMs stay.
18. **Switch: overlap of 3.3 ns at tt and 4.5 ns at ss_hot, toff spread over 2.5 ns across
    corners** (a chain of unbalanced inverters). Fix: a balanced chain, with the turn-off delay
    set by a poly resistor and a MIM (about 1.5 ns); overlap 1.5 to 4.5 ns at every corner.
19. **Switch: idle current read up to 24 uA just after an edge.** Cause: numerical ringing of
    the trapezoidal method, not current. Fix: the switch bench uses gear integration and reads
    idle current 150 ns or more after an edge.
20. **Function bench: every run gave no value in the first full sign-off run.** The deck ran a
    second transient after `reset`, and ngspice's Icarus co-simulation cannot run twice in one
    deck ("This VVP simulation has already run"). The second run then had no logic, and an
    ngspice error voids a run. Fix: one transient, whose first 11 us carry no tone (for W2's
    settling) and the rest the tone (for the gains).

## Repairs before drawing, and the drawn cell

21. **The 41 dB response dipped 2.1 dB near 20 MHz, and 20 fF of wire from W1 to ib1 cut bw41 to
    10.6 MHz.** Cause: W1 reached the OFC's shared bias line through zv_cfol's sinks, and
    zv_ccii's x - y follows that line; stage 1 multiplies it by 64. X's inductance was not the
    cause. Fix: zv_tia and zv_cfol each take their own 25 uA (cascoded copies from zv_ccii) into
    their own diode, and zv_ccii's mirror gates sit behind a 200 kohm, 2.5 pF filter. The dip
    is gone (bw bench, tt: 0.24 dB at code 35 from 1 to 20 MHz, schematic); with 20 fF added
    the stress copy gives 47.7 MHz at tt and 31.0 MHz at ss_hot (`make stress`, schematic with
    estimates).
22. **With the dip gone, stage 1 peaked 2.85 dB at 50 MHz at 41 dB; phase margin 51 deg at
    code 30** (bw and loop benches, tt, schematic). Cause: the bias-line loop had been lowering
    the loop gain near crossover and hid the low margin. Fix: Cp from 0.35 to 0.61 pF (17.5 um
    MIM): 63.5 and 65.1 deg at tt; 0.5 pF gave 59.6 and 60.7 deg (variants, loop bench, tt).
23. **Wells of the x devices on X: bw_ratio 0.28 at tt, 0.27 at ss_cold, 0.28 at ff_cold**
    (variant with the bodies on x and the well estimates on x, bw bench, schematic). Cause:
    the wells' current is sensed as loop error current and lifts the low taps. Fix: the x,
    d2 and bootstrap devices' island and n-well on xr, driven by a tenth-size replica of the x
    pair: 1.49, 1.49 and 1.35 in the same variants with the replica (before item 25).
24. **zv_ccii's THD at 0.45 Vpp fell to -51 dB** (ccii bench, tt) once the x - y correction
    port was added. Cause: the port's NMOS pair sinking from pc had no drain voltage (pc sits
    near 1 V, the pair's source near 1.4 V). Fix: a PMOS pair sourcing into pc (same sign):
    -91 dB.
25. **The 6 dB band fell to 31 MHz (ripple 1.49 dB at code 0, tt) once X's well capacitance
    left X.** Cause: the low taps' sense resistors had been sized while that capacitance's
    zero lifted the low codes. Fix: taps 0 to 3 of ladder 1 with shorter resistors: 50.6 MHz,
    ripple 0.50 dB at tt (bw bench, schematic).
26. **The correction port's 10 uA pairs reached only about +-4.7 mV at ss_cold, and their
    uncascoded tails moved W1 by up to 31 mV at the fast corners** (the review of the
    correction, scratch decks). Fix: 20 uA tails, cascoded.
27. **Power rose to 34.4 mW at tt** (power bench, schematic) with the replica at a fifth of the
    x pair, the bias copies and the correction pairs. Fix: replica at a tenth (0.7 deg of
    margin lost). Open: 34.1 mW stays close to the 35 mW row and far over the 25 mW plan.
28. **Flatness to 20 MHz: 1.0 dB at ss_cold and 1.3 dB at ss_hot against 0.5 dB** (bw bench,
    every corner). Cause: at the slow corners the band itself (31 to 34 MHz at 41 dB) rolls off
    before 20 MHz; a smaller Cp widens it but costs the phase margin of item 22. Open, listed in
    signoff/pending.
29. **thd bench: the offset cases gave no value.** Causes: ngspice's `reset` clears vectors, so
    the loop counter vanished, and `alterparam` does not take a `$&` value. Fix: a `foreach`
    over literal cases, the code as a shell variable set after `reset`. The ccii bench's
    port figures failed the same way (vectors are gone after each `op`); fix: shell variables
    and an echo right after each `op`.

## Layout (the OFC cell, Magic)

30. **hvntm.2 and mcon/met1 spacing where generator cells abutted on shared guard rings.**
    Fix: 0.5 um between guard rings.
31. **LU.3: p-diffusion over 15 um from an n-tap with 50 um PMOS fingers.** Fix: fingers of
    25.6 um or less, in two rows.
32. **capm.8 and capm.11 at the MIM capacitors:** vias under the bottom plate, and a top-plate
    pad too close. Fix: bottom-plate vias beside the plate; the top-plate pad moved out.
33. **Device cells overwritten between scripts:** Magic's generated names repeat from run to run.
    Fix: each script renames its device cells after its own cell.
34. **LVS: small NMOS tied to vss only through the p-well.** Fix: a metal-1 strap from their
    guard rings to the rail.
35. **g shorted to vss in zv_cfol** by a pad joining two vias across a rail connection. Fix:
    join vias only on one bus.
36. **The IP's runs on the extracted cell took several times longer** (gain bench past 8 min a
    corner against about 2 min on the schematic; one operating point 13.4 s against 3.8 s,
    scratch timing at tt). Cause: Magic extracts every finger as its own device (535 MOS
    instances against 89 in the schematic). Fix: layout/merge_fingers.py joins each set of
    parallel fingers; the operating point is then 3.8 s (scratch, tt). The IP's configuration
    names that netlist as its `extracted` view.
37. **offset_sigma 4.13 mV against 2.5 mV** on the first merged netlist (signoff run, tt, 30
    samples). Cause: the merge wrote each set as one finger with m = count, and copies made
    with m share one mismatch draw of a single finger's area. Fix: each set becomes one device
    of the summed width and junction geometry, as in the schematic (89 devices and the
    dummies): 1.55 mV (signoff sim offset, tt, 30 samples, extracted cell).

## The model, the logic's benches and the records

38. **The model's stage fit from its -3 dB point and peaking alone failed** (model bench, tt).
    At tt the stages hardly peak (0.03 dB) and are flatter at half their band (-0.04 dB) than
    any second order can be (-0.26 dB at Q = 0.707): a roll-off of higher order. Fix: hold
    the -3 dB point and fit Q by least squares on the magnitude from 1 MHz to the -3 dB point,
    which covers the peak.
39. **A single pole read as Q = 0.3 in the fit's own test.** Cause: the fit took -3 dB as
    3.0103 dB while the project's measurement takes 3.000 dB, 0.24% on the -3 dB point. Fix:
    the factor 10^0.3 throughout.
40. **The model took 34 us of Icarus time a step** with the lines decoded and tasks called on
    every step. Fix: decode only when a line changes, and the stage filters inline: about
    10 us a step.
41. **Two tone runs of equal size built the same compiled model at once** and one failed with
    "unresolved vpi name lookup". Fix: each run's file is named by its tag.
42. **The model's band at 6 dB is 30 to 37% under the transistors'** (make sweep, every
    corner) while at 41 dB it is within 1.8%. Cause: in the specification's form the only s²
    term is G·Lx; Lx fitted at the top tap shrinks 32-fold toward tap 0. Open: the model keeps
    the specification's equations (design review, DR24; pending, model_low_codes).
43. **The logic bench read code 7 0.17 dB high.** Cause: it waited 2 us after a load that kept
    the stage-1 code while the model's high-pass still settled from a change 650 ns earlier.
    Fix: read 12 us after the last fall of fs.
44. **Icarus 13 gives wrong results for `$isunknown` of an inline concatenation** (a scratch
    model flagged known lines at every step). Fix: the benches test a reduction XOR
    (`(^v) === 1'bx`) on a plain vector.
45. **A race at the logic bench's first clock edge:** the clock's enable was set at the same
    time as the generator's first tick. Fix: the enable moves 1 ns off the tick.
46. **Power 67.7 mW at ff_hot and 38.5 mW at ff_cold against 34.1 mW at tt** (make powers; the
    row judges tt alone). Cause: the constant-gm bias sets every current as 1/(mobility·R²);
    at ff_hot every block's supply current is 1.8 times its tt value, the bias's own too
    (scratch run of the schematic with each block's supply measured apart: zv_ccii 2.19 mA at
    tt, 3.98 mA at ff_hot, each OFC). Open: not changed, since the same tracking holds the
    band over temperature (pending, power_budget).
47. **The function bench under-read the X nodes' excursions.** At a tap change X1 and X2 spike
    for less than a nanosecond, and the bench read them after `linearize` on its 1 ns print
    grid, which samples the spike: X1 239, 148 and 289 mV at tt, ss_hot and ff_hot on the grid
    against 281, 235 and 309 mV on the solver's own points (scratch runs of the function bench
    with the solver's points written, extracted cell; a maximum step of 2 ns and of 1 ns agree
    within 1.3% there). The first halved-step record showed it: halving the print step moved X1
    by 18% at tt. Fix: the deck writes X1 - vin and X2 - Y2 on the solver's points before
    `linearize` (func_exc.txt), and the figures are read from them.
48. **The function bench took 11 to 22 minutes a corner**, 80.7 of the IP's 132.5 core-minutes
    of bench runs in a CI check (doc/runs/ci_profile.md), and CI ran 30 to 40 minutes on 8
    cores. Cause: the 100 MHz clock ran for the whole 39 us; each of its 7,800 edges of 0.1 ns
    is a breakpoint after which ngspice restarts from a small step, while the logic does
    nothing between loads. Fix: the clock runs only from reset through the first load and for
    50 periods around each later load (its edges on the same 10 ns grid), and only the nodes
    that the figures use are saved: 3.5 to 5.3 minutes a corner, 21.5 core-minutes, in the CI
    check of 8967e7a (doc/runs/ci_profile.md), with every gain and W2's settling unchanged
    within 0.0001 dB and 0.05% at tt and ss_hot (doc/runs/step_function.md).
49. **Supply rejection unmeasured.** No bench put AC on vdd, so the IP was signed off with
    27.0 to 31.2 dB input-referred at 10 MHz on code 35 and 17.7 to 21.0 dB on code 0 against
    the plan's 40 dB (psrr bench, extracted, every corner; 25.9 to 36.3 dB on code 0 already
    at 100 kHz). Cause: the benches drove only the input, and no row asked for the figure.
    Fix: the psrr bench with stretch rows, so that CI prints it at every corner, and its
    break-down by path (make psrrpaths, doc/runs/psrr_paths.md), which finds the coupling
    away from zv_ccii's nc node on both codes: on code 35 stage 1's current sources and their
    references (88 to 98% of vdd to vout at 10 MHz), on code 0 the z mirrors of both stages
    (96 to 122%) and zv_tia (27 to 33%), nc itself -24 to -2%. The circuit's repair is
    pending the redraw; not changed here.
50. **The finger-merged netlist moves the systematic offset.** W1 - vcm at code 35, the IP's
    merged netlist against Magic's per-finger one, in the whole IP (make netcompare,
    doc/runs/netlist_compare.md, extracted): tt 32.7 against 40.7 mV, ss_cold -8.9 against
    5.2, ss_hot 88.4 against 113.0, ff_cold 87.8 against 83.9, ff_hot 96.9 against 99.4 mV;
    stage 1's nominal offset (offset.vos_mv) 0.51 against 0.64 mV at tt and 1.38 against 1.76
    mV at ss_hot. The band and the gains hold (bw41 44.3 against 44.8 MHz at tt, within 1.7%
    at every corner; gain error within 0.003 dB). Cause: the merge sums each set of fingers
    into one wide device, and the kit's model evaluates its width terms (in its ngspice
    subcircuit a threshold shift with a 0.045·7/w term, a drain-source resistance of
    89.1·nf/w) on the summed width, not on the drawn finger's. Magic's netlist runs the gain
    bench 4.3 to 6.4 times slower, 12 to 22 minutes a corner on two shared cores against 2.5 to
    4.5, over the gain bench's 20-minute limit in CI. Fix: each set is one finger's w with m
    and mult the count (item 57).
51. **The translinear loop's current sources sit away from their references.** XMPSC's
    centroid is 60.5 um from the XMPSA/XMPR array's and XMNSC's 101.7 um from XMNSA/XMNRa's
    (gate centres from Magic's extraction, each matched to a drawn gate of the GDS). A 1%
    current-factor gradient across the cell's width moves stage 1's x - y by 0.76 mV at tt (W1
    by 48 mV) and 0.99 mV at ss_hot, across its height 0.22 and 0.30 mV, 96% and 90% of it
    (tt) from XMPSC and XMNSC alone; a 0.3% gradient across the width costs 0.23 mV at tt and
    0.30 mV at ss_hot; +1% on XMPSC alone moves x - y by +1.43 mV, on XMNSC alone by -1.34 mV
    (tt). These are from the merged netlist; Magic's per-finger one gives the same moves
    within 0.01 mV (make gradient, doc/runs/gradient.md, extracted). The kit's mismatch
    samples draw each device apart, so they carry no gradient. Cause: the drawn cell places
    XMPSC and XMNSC outside their references' common-centroid arrays, so a gradient across
    the cell reaches them and not their references. Open: the fix (XMPSC into the XMPSA/XMPR
    array, XMNSC into XMNSA/XMNRa's, with dummies) is pending the redraw.
52. **The output's DC is outside its 20 mV budget.** vout - vcm at the operating point, the
    largest over the 36 codes: -7.9 mV at ss_cold, 17.2 at ss_hot, 18.1 at tt, 27.0 at ff_cold
    and 79.4 mV at ff_hot, the same on every code within 1.4 mV (gain bench, every corner,
    extracted cell; the stretch row output_dc). Cause: each OFC draws a systematic X-port
    current, and stage 2's Zf (about 5.5 kohm on every tap) turns it into the output's DC:
    -3.3 uA at tt, +1.3 at ss_cold, -15.7 uA at ff_hot (negative: into the cell). At every
    corner but ss_cold the largest branch is the P z-mirror, whose output copies 3.3 to 12.2 uA
    (1.1 to 1.6%) more than its diode side carries through MNx: its output MPM2 works at 30 to
    76 mV more Vsd than MPM1, its cascode at 3.3 V against 0.9 V on the diode side (tt). The
    transimpedance stage's sink takes 2.3 to 4.7 uA more than its source gives (-0.8 uA at
    ff_hot), against it; the N mirror adds -0.1 to -2.7 uA (make outputdc,
    doc/runs/output_dc.md, extracted, merged fingers). The schematic gives the same within
    0.01 mV; Magic's per-finger netlist -3.3 to 81.3 mV, with ss_hot at 23.4 mV. Open: no
    cell is changed here; the balance is for the redraw (pending, output_dc_budget).
53. **An overload leaves the output's baseline off for 9 to 14 us.** Five cycles of 1 MHz at
    5 times full scale at code 0 and 28 times at code 35, fs low, each burst once starting
    upward and once downward: 1 us after it the baseline is 104 to 179 mV off its level before
    (179 mV at ff_hot code 35 starting upward, 144 mV at ss_cold code 35 starting downward),
    5 us after it 28 to 47 mV (47 at ss_cold), against the plan's 4 mV; the slowest case of
    each corner is within 4 mV 9.5 to 13.9 us after it (overload bench, every corner, extracted
    cell; the stretch rows overload_1us and overload_5us). Cause: W1 clips at about
    -0.86/+1.02 V (ss_cold) to -1.44/+1.55 V (ff_hot), and Cc (Rb·Cc about 3 us) keeps two
    things when the burst stops: the mean of the uneven clip, and the ripple that each clipped
    half cycle leaves on it, with the sign of the last half (scratch run with 0 V sources in
    Y2's branches, tt, code 35 upward: all of Cc's charge comes through Rb, none through
    stage 2's input or the fs switch). At code 35 the part that does not follow the burst's
    sign (half the sum of the two shifts 1 us after) is -82 to +41 mV, the part that does
    (half their difference) 62 to 146 mV. Symmetric clip levels remove only the first. Open:
    no cell is changed here; the repair is for the redraw (pending, overload_recovery).
54. **Gate voltages above the kit's 5.5 V rating in the switch cells.** At ff_hot (5.5 V) the
    level-shifter latches and final drivers of zv_sw and zv_sw0 see up to 5.76 V gate to
    drain on their switching edges (function and sw benches with every node saved, `make
    devstress`, doc/runs/stress_volts.md); 220 of the function bench's 641 devices exceed
    the rating by more than 1 mV, none of them in the OFC cell. Cause: the drivers swing
    rail to rail at 5.5 V and their edges kick the internal nodes beyond the rails through
    the gate capacitances. Open: listed for the redraw (pending, device_stress).
55. **vcm draws 40.7 mA while vdd is off.** vcm driven at 2.5 V behind 10 ohm with vdd and
    vddd at 0 (the start-up bench's vcm-first case, tt, extracted) is pulled to 2.09 V.
    Cause: string 1's bottom reaches the tap-5 gate's PMOS, whose junctions to its n-well at
    vdd conduct, and the OFC's isolated p-wells sit over deep n-wells tied to vdd. Fix so
    far: the datasheet's absolute maximum ratings and supply order (no pin more than 0.3 V
    above an unpowered supply, or its current limited to 1 mA); the paths are to be listed
    beside the redrawn cell.
56. **The offset row was judged at tt alone.** The specification states the offset row at
    every corner, and the locked row names none; signoff runs a row's mismatch samples at
    the typical corner unless the row lists its corners (a scratch copy of the locked file
    with the five corners listed ran all five). Fix: `make offsetcorners`, in `make test`,
    runs the 30 fixed-seed samples at the other four corners and fails on a sigma above the
    row's 2.5 mV (pending, offset_sigma_corners, a 'tool:' row); the locked file's change
    is asked for.
57. **Fingers summed with nf are not the drawn fingers in ngspice.** One instance with w the
    fingers' sum and nf their count, against the separate fingers, drain current at five
    operating points (runs/finger_check.py, doc/runs/finger_check.md: tt at 27 C, ss at 125 C,
    ff at -40 C; both types; six 20/1, four 5/0.5, eight 25/4, two 12.5/0.5, two 6.5/0.5, four
    15.63/1 um fingers): the six 20/1 um fingers agree to 3e-7 at tt at Vgs 1.5 V, Vds 2 V
    (0.13% at 3 V, 5 V), but fingers under 20 um are 0.3 to 2% off at that point and up to 8%
    (tt) and 17% (ff) near threshold, and four 5/0.5 fingers end the operating
    point with Pclm < 0 (a BSIM4 fatal error, every corner). Cause: ngspice picks the
    model bin from the instance's whole w (four 5 um fingers as w = 20 take the 15 to 20 um
    bin) while BSIM4 evaluates that bin's terms at w/nf, and the kit's subcircuit computes its
    delvto width term (0.045·7/w for the NMOS, -0.012·7/w for the PMOS) on the whole w, which
    moves the threshold at every corner but tt. Fix: layout/merge_fingers.py writes each set
    as one finger's w with m = the count (ngspice multiplies the device) and mult = the count
    (the kit's mismatch term sqrt(l·w·mult) then draws once for the whole area, not for one
    finger as m alone did, item 37); junction areas and perimeters are the fingers' means.
    The same decks give the fingers' current to the last printed digit at every case; a set
    whose fingers differ in w (four sets of shorted dummies here) becomes one instance a
    width. In the whole IP the merged netlist gives Magic's per-finger figures within 0.01 mV
    of W1 and 0.01% of bw41 at every corner (make netcompare, doc/runs/netlist_compare.md,
    extracted), and stage 1's offset sigma is 1.50, 1.53 and 1.50 mV at tt, ss_hot and ff_hot
    (`signoff sim signoff/vga.toml offset --samples 30`; 1.55, 1.57 and 1.54 with the summed
    devices, doc/runs/mismatch_offset.md). The script and record named here were lost (item
    81); the check written again (runs/finger_check.py, doc/runs/finger_check.md, the same
    finger sets, five points, tt at 27 C, ss at 125 C, ff at -40 C, ngspice-45) does not
    reproduce the nf figures above: one instance with the summed w and nf is within about
    1e-8 of the fingers at tt at Vgs 1.5 V, Vds 2 V, 1.3e-3 off for six 20/1 um fingers at
    3 V, 5 V, and at most 3.9% off anywhere (a PMOS of four 5/0.5 um fingers near threshold at
    ff), with no Pclm fatal error at any corner; the summed w without nf is up to 53% off; the
    merge's form (m and mult) is within 2.3e-8 of the fingers at every case, though not to the
    last of 13 printed digits in 50 of 180. Why the lost runs differed is not known; the merge
    stands on the new record.
58. **Two repairs of the switch latch's kick tried, neither taken.** A short deck of one
    zv_sw and one zv_sw0 switching on and off (ff_hot, 5.5 V, lines through 1 kohm, every
    node saved, the stress figures of runs/stress_volts.py; scratch, not kept) gives the sw
    bench's worst, 5.755 V across xpq (gate qb at -0.211 V as xmon releases it, q at 5.5 V),
    53 of its 62 devices over. Every other rail-to-rail node is kicked past its rail on the
    edges by the gate-drain capacitance of its driver or load: k -46/+28 mV, b2 +29, c2 +40,
    c3 -38, gn +14/-31, gp +36/-17, sq and sqb -54/-58 mV, q and qb +48/+53 mV as their
    pull-downs turn on. Tried: (1) a cascode NMOS 24/0.5 (gate vddd) between each pull-down
    (24/0.5) and its latch node: 5.675 V, 50 over, since the cascode is in triode while its
    node is low and passes the release kick (qb -0.166 V); (2) on through a vddd buffer that
    rises fast and falls slowly (NMOS 0.42/4), and the off inverter likewise: qb's dip is
    gone (-4 mV), but the buffer's weakly held low is kicked to -0.225 V (xmon 5.708 V gate
    to drain), q and qb rise to +69/+58 mV on the stronger edges, and off comes about 6 ns
    later, since the latch cannot flip until on releases. Cause: at vdd equal to the rating a
    node that swings rail to rail crosses the rating by any kick it takes; the latch is weak by
    design (its power-up state) and the drivers' edges are fast, so no resize brings every
    node within 1 mV of its rail. With the cells' own supply at 5.2 V (the same deck and
    corner) all 62 devices are within the rating (largest 5.456 V); at 5.25 V four are over
    (5.506 V). Open: the cells' gates need their internal swing under the supply (a drive
    rail held at or below about 5.2 V at the top of the supply range and in dropout under it,
    or the gates' bodies on their own terminals with the pre-drivers on a reduced rail), a
    change of the cells' architecture to be read by a fresh reviewer first; ip/sw.spice is
    unchanged.
59. **zv_ccii's z node reaches both rails in a fast start-up.** In the start-up bench's 1 us
    ramps at ff_hot (extracted, fingers merged with each finger's w) zc, the z node and
    zv_tia's input, rises to 5.503 V about 0.3 us after vdd is up, while zv_ccii's P
    z-mirror conducts and the N cascode's gate (vcn, 0.57 V) and zv_tia's sink reference
    (ibt, 0.46 V) are still low, then falls to -12 mV 0.13 us later; the 100 us ramps keep it
    at or under 1.21 V (its operating point). Its junctions see up to 5.512 V: zv_ccii XMNC2
    and XMPC2 and zv_tia XMNS (Magic's xm4, xm67, xm35), for which z is the drain (rated
    11 V), and zv_tia XMNG (xm69), for which z is the source (5.503 V against 5.5); the stress
    checker reads the merged netlist's terminal order, which names z the source of all four.
    Fix, for the cells' owners (not made here): hold z off vdd until the bias settles, e.g. a
    PMOS from z to vss with its gate on zv_tia's vb (2.70 V in operation, where z sits at
    1.21 V and the PMOS is off; 1.17 V before the bias settles), or bring zv_tia's sink up
    with zv_ccii's P z-mirror. A 2/1 um PMOS so placed (body vdd), added to zv_tia and to the
    merged netlist of a scratch copy, keeps z at or under 4.53 V (stage 1) and 4.19 V (stage
    2) in the same runs, with z at 1.2143 V at the end as before and start-up 3.00 us against
    3.01 (start-up bench alone, ff_hot; no other bench run with it).
60. **W1's clip made symmetric about vcm left the overload baseline as far off, worse at three
    corners.** A PMOS diode in zv_cfol's output NMOS drain (MPDo) brings W1's clip levels
    within 20 mV of symmetric about vcm at every corner (39 to 101 mV before), yet the
    overload bench (schematic) gives 72 to 228 mV 1 us after the burst and 24 to 52 mV 5 us
    after, against 104 to 179 and 28 to 47 mV before: better at tt and ss_cold, worse at
    ss_hot, ff_cold and ff_hot. Cause: Cc keeps the clipped wave's mean about W1's rest level,
    not about vcm, and at code 35 W1 rests 33 to 97 mV above vcm at tt, ss_hot, ff_cold and
    ff_hot (stage 1's systematic offset times 64; -9 mV at ss_cold), so a clip symmetric about
    vcm has a mean of about minus that rest (-89 mV at ss_hot and ff_hot); the old clip's upward
    skew had cancelled part of it. A part's own offset moves the rest by up to 0.3 V (3 sigma).
    A linear Rb·Cc model fed with the bench's W1 gives every case's baseline within 2.3 mV, and
    W1 itself is back within 1 mV of its rest 78 to 516 ns after the burst: the loop's own
    recovery and zv_ccii's slewing play no part at 1 us. Fix: not in the clip alone (next item).
61. **Cc keeps the last half cycle's ripple whatever the clip.** With W1's rest brought to vcm
    by an input offset and the clip symmetric (scratch, code 35, schematic), the baseline is
    +70/-47 mV 1 us after and +25/-17 mV 5 us after at ss_hot, +141/-124 and +28/-25 mV at
    ff_hot. A full-scale burst that never clips leaves 9 to 10 mV 1 us after and 3.2 to 3.3 mV
    5 us after (ss_cold, ss_hot): the high-pass's own tail nearly fills the plan's 4 mV. Cause:
    each half cycle at the clip level A moves Cc by about A·T/(2·Rb·Cc), and the burst stops
    with one such step on it, which decays with Rb·Cc (2.3 to 3.9 us); hp_corner (<= 100 kHz)
    forbids a shorter Rb·Cc. Fix (for the redraw, not built): close fs again for its 32 clocks
    once an overload ends, from a clip flag of the cell (g at a rail, or nc at vdd and pc at
    vss, is seen only in a clip) through the gain logic. With fs pulsed for 320 ns from the
    burst's end (scratch, the bench's fs line, code 35): 0.6 to 3.5 mV 1 us after and 0.3 to
    0.8 mV 5 us after at ss_cold, ss_hot and ff_hot, with or without the symmetric clip.
62. **The z output gave 0.67 I(w), by design 0.8.** zv_cfol's w carries its outputs and their
    quarter-size replicas, I(w) = 5/4 (I(MNo) - I(MPo)), but the z mirrors were 1:4, so
    I(z) = 0.8 I(w); the replicas' lower Vds (DIBL at L = 0.5) took it to 0.67 at tt (scratch:
    one OFC at gain 2, 2 kohm load, z into vcm; no bench uses z, every one ties it to vdd).
    Fix: mirrors 1:5 (MPZ2 150/1, MNZ2 60/1): 0.90 to 0.92 I(w) at tt, ss_cold and ff_hot, with
    -30 to -94 uA at zero output current and less near a clip (the replicas' and the mirrors'
    drains sit at other voltages than the outputs'). Open: cascoded mirrors for an accurate z.
63. **The replicas and z mirrors drew 0.4 mA an OFC that the IP never uses.** Both stages tie
    z to vdd, yet MNo4, MPo4 and the z mirrors conducted (MNZ2 into z at vdd): 4.1 mW of the
    IP's 34.1 mW at tt. Fix: a pin ze (z enable): switches in the replicas' drains, on with ze
    at vdd, off with ze at vss (both stages of zv_vga), and their inverter: 30.0 mW at tt with
    MNo's drain on vdd (scratch, code 35), 29.6 mW with MPDo (power bench, schematic).
64. **An overload repair by a clip flag that re-pulses fs was read for faults and not built.**
    Proposed after item 61: a flag of stage 1's zv_cfol (nc near vdd or pc near vss) through a
    level shifter into the gain logic, which closes fs for 32 clocks once the flag has been
    low for 16. The review by reading (design review table, RA1 to RA6) found the flag's
    thresholds inside the legal swing at 4.5 V (pc at 0.50 V with W1 = vcm - 0.41 V, a 0.8 Vpp
    tone at code 30), the wanted signal stored on Cc whenever a tone continues after the
    burst, a clock that must run through reception, and undefined logic cases. Cause: an
    absolute level on the gate lines does not separate a clip from the legal swing, and an
    automatic settle cannot tell a burst from the wanted signal. Fix: none built; the
    overload row stands in pending (overload_recovery) with items 53, 60, 61 and this one.
65. **A drive rail for the switch cells from an NMOS follower was read for faults and not
    built.** Proposed after item 58: the latch, drivers and gate wells of the switch cells on
    a rail held at about 5.1 V by an NMOS follower on vdd. The review (RA7 to RA12) found that
    such a follower gives vdd less a threshold at every supply (about 3.3 to 3.6 V at 4.5 V:
    every transmission gate's NMOS off, by hand), that the keeper gates, MIM returns and the
    fast-settle switch would stay on vdd, that a rail from the bias is absent for the bias's
    start-up, and that a quiet rail removes the switches' part of code 0's supply coupling,
    which today cancels most of the rest. Cause: a rail between the stress limit (about 5.2
    V) and the least supply (4.5 V) needs a regulator and a reference over temperature that
    the IP does not have. Fix: none built; device_stress stands in pending with items 54, 58
    and this one.
66. **vcm's power-off current goes through ladder and switch PMOS, not the OFC's wells.** Item
    55 put the part that the tap-5 gate does not carry in the OFC's isolated p-wells. `make
    poweroff` (doc/runs/poweroff_paths.md, extracted cell, tt / ff_hot, 42.94 / 48.20 mA): 16.3
    / 18.9 mA through the tap-5 gate's PMOS junctions to its n-well (t5 at 1.39 V), 15.6 / 16.5
    mA through zv_cc's fast-settle switch PMOS, whose source is vcm itself, 10.8 / 12.3 mA
    through ladder 1's other tap gates; with a diode from each drawn p-well island to its deep
    n-well (none is extracted), 0.43 / 0.52 mA through them, nearly all from w1 and vout.
    Cause: every PMOS with a terminal on vcm, string 1 or x1 has its n-well on vdd. Open: the
    datasheet's supply order stands; a fix must take those n-wells off vdd or limit the pin's
    current.
67. **The start-up bench's vcm-first figure is read before it settles.** Averaged over 8 to 9
    us it gives 40.66 mA at tt; the same case run for 200 us (scratch copy of runs/poweroff.sp
    with the bench's ramp and 100 nF, extracted cell) gives 40.96 mA at 50 us and 41.21 mA at
    199 us, and the operating point 42.94 mA; at ff_hot 47.06, 47.99, 48.20 and 48.20 mA. Cause:
    not traced; some node of the unpowered IP moves over hundreds of us. Open: `make poweroff`
    takes the operating point; the bench's window is unchanged.
68. **The kit's p-well to deep n-well diode stopped the power-off solve.** With the kit's
    sky130_fd_pr__model__parasitic__diode_pw2dn on the eight p-well islands, the operating
    point failed (gmin and source stepping), and a 1 us vcm ramp stopped at 80 ns, time step
    too small at vdd's source. Fix: plain diodes with the kit's saturation currents per area and
    perimeter, emission coefficient, gap and xti (runs/poweroff_dnw.sp), which solve at once;
    its high-injection and series-resistance terms are left out (DC only).
69. **zv_tia's N row was missing from the first drawing of its redraw.** LVS: 4 NMOS in the
    layout against 9 in the schematic. Cause: Magic's generator places a device at the box, and
    the script now draws its devices before the rails, whose painting had set the first box; the
    first device, the mirror array, was not placed ("Box tool must be present" in Magic's log).
    Fix: a box is set before the first device.
70. **g shorted to vb when the P row moved right to give the hold its own well.** LVS merged
    the two nets, and the script's riser check printed the clash: with the row 2.0 um right,
    XMPSc's g riser ran 0.2 um from XMNG's vb riser. Fix: the row 2.3 um right, every riser of
    another net at least 0.4 um away (no clash printed); DRC and LVS clean.
71. **make psrrpaths failed once the z enable was drawn**: "no block for an element on
    ['vdd', 'ze']". Cause: the ze pin (zv_cfol's z enable, item 63) has a wire
    capacitance to vdd that no path claimed. Fix: counted with zv_cfol in runs/psrr_paths.py.
72. **Five repairs of zv_tia's supply coupling tried, none taken.** Scratch AC runs, the OFC as
    schematic in the whole IP, tt, code 0, 10 MHz, zv_tia's vdd terminals in both stages on a
    source of their own; the figure is zv_tia's at vout, 36.7 mV/V for the cell's schematic as
    it stood before this redraw. (1) MPSc in an n-well of its own on its source gs: 24.5 mV/V,
    but that well's capacitance to the substrate then sits on gs, which follows vdd: 9.8 with
    30 fF from gs to vss, 26.2 with 60 fF, two paths of opposite phase cancelling, not a repair.
    (2) vcp's decap to vss instead of vdd, with (1): 94.4. (3) both decaps 200/2 instead of
    20/20, with (1): 24.2. (4) vbp's reference at MPS's current (MPR, MPRc and MNR four times,
    0.75 mW more for both stages): 29.3 and 31.4 (MNRc small or four times) against 27.8. (5)
    MPS's gate and vbp's decap on a node of their own behind 100 kohm from vbp: 24.1 against
    27.8, not worth a resistor of some 300 squares and its own capacitance to ground (not in
    the run). Cause, as far as found: with MPS's gate alone tied to vdd through 1 uF (and (1))
    zv_tia gives 0.44 mV/V, with MPSc's gate alone so tied 22.2, and an ideal 25 uA sink in
    place of MNR and MNRc 9.8 against 24.5: MPS's gate voltage against vdd at 10 MHz, in part
    through MNRc's drain on vbp; what carries the rest (MPS's own Cgd onto gs is the next
    suspect) is not found. Kept: MNBs and MNRc 2.5/0.5 (30.7 alone), vbp's decap twice (30.9
    alone), both 27.8; in the drawn cell the lines that follow vdd on the upper buses over an
    n-well on vdd, vbp between two of them (vbp's wire capacitance to vss 6.4 down to 3.6 fF, to
    vb 3.3 down to 0.5 fF, extracted). Open: at code 0, 10 MHz zv_tia gives 17.2 (ff_cold) to
    22.6 mV/V (ss_hot) at vout from stage 1 and 17.9 to 23.9 from stage 2 against 30.7 to 35.5
    and 31.7 to 36.6 in the record, stage 1's 8.8 to 12.0 mV/V input-referred against 15.5 to
    18.4 (make psrrpaths's command, every corner, extracted); 40 dB asks about 10 mV/V from the
    whole IP.
73. **zv_ccii's z node at a rail in a fast start-up (item 59): the hold is built.** A PMOS
    4/1 from `in` (z) to vss with its gate on zv_tia's vb and its body on `in`, in a well of its
    own: no junction from `in` to vdd, and a lower Vsg than 2/1 with its body on vdd for the
    start-up current. Start-up bench and the start-up part of make devstress at ff_hot,
    extracted: z peaks at 3.72 V (stage 1) and 3.29 V (stage 2) against 5.503 V, start-up 2.71
    us; z at 1.182 V and vb at 2.660 V at the
    operating point (ff_hot; 1.107 and 2.513 V at tt), the hold off by 1.48 V. Left in the start-up
    part of make devstress: z dips to about -2 mV, read as 5.502 V across zv_ccii's MPC2 to its
    well (z is that device's drain, rated 11 V; the checker names it the source), and zv_cfol's
    ze inverter at 5.501 V; 9 devices over by more than 1 mV against 12 in the record.
74. **The first draw of zv_ccii's supply repair shorted nc to ncs and vcp1 to vbp.** LVS of
    zv_ofc (make extract) found 54 PMOS against 55 and two merged nets in zv_ccii_core. Causes:
    the core's bar procedure reads a one-element column list as a parity, so XMPSCc's drain bar
    (L = 0.5, one drain column) took a via on every even column, its source column 4 among them;
    and the xr p-well, 7.4 um wider with XMNxc and XMNls, moved the gap's vbp vertical under
    XMPRc's vcp1 gate stub. Fix: the bar procedure takes a lone column above 1 as a column;
    XMPRc's gate stub on its fourth finger; the core's layout script now lists metal2 stubs of
    different nets closer than the spacing rule, as the bias cell's already did.
75. **Three metal2 notches in the redrawn zv_ccii.** signoff's drc (KLayout m2.2, Magic
    met2.2) after the first clean LVS: the xc stub 0.01 um from XMPSCc's nc stub, and two stubs
    of one net 0.11 um and 0.46 um apart (XMPC3b's z stub beside XMNC2a's, XMPSAc's pas stub
    beside row B's at the CM track), which no check of different nets sees. Fix: the xc stub at
    XMNls's gate end, XMPC3b's z stub 0.18 um off its column, XMPSAc's pas stub on its fourth
    finger.
76. **The X-port record stops at the hot corners of the redrawn cell.** make outputdc (runs/
    xport_dc.py) ends with "the terms do not add up to the port's current" at ss_hot and
    ff_hot, having printed tt, ss_cold and ff_cold. Cause: its P z-mirror term reads MPC1 on dn
    against the x port, and with XMNx's cascode the current on dn is XMNx's plus the junctions
    of the new node dx, 1.1 nA at ss_hot (its run, extracted, merged: XMNx's source -553.4376 uA,
    the device on dn -553.4387 uA), over the record's 1 nA closure. Fix: the record prints what
    the three terms leave as a column of its own (rest: body currents of MNx, its cascode and
    MPx, and dx's junctions) and fails only above 10 nA, some 0.06 mV at the output
    (tests/test_xport.py gives it a 1.1 nA body current to print and a 21 nA one to fail).
77. **CI took 33.6 min on 8 cores with the redrawn cell.** The clean-clone CI run of 9066f54
    passed (SIGNOFF PASS on both configurations) in 2013 s against the 30 min target: the
    IP's bench runs took 176 core-minutes against 130 before, the loop, gain, offset and
    power benches about twice as long (their operating points), and the drawn cell's own
    bench 243 s a corner against 113 s; signoff started the benches in the file's order, so
    function and overload, among the longest, started 12 and 19 minutes in. Standalone, the
    power bench at tt took 83 s against 69 s with the earlier cell. Cause: a larger extracted
    cell (146 devices and 585 capacitors after merging, 118 and 448 before), on ngspice's
    Sparse 1.3 solver. Fix: every bench but the noise bench sets option klu (the loop bench at
    tt: 140 s against 185 s with the same margins to the last printed digit; ngspice's noise
    analysis does not run with it), and signoff/vga.toml lists the row benches longest first.
78. **Supply rejection after the redraw: 33.0 to 38.8 dB on code 35 and 26.8 to 42.6 dB on
    code 0 at 10 MHz, under the plan's 40 dB.** The redraw took on each path that the
    breakdown of the earlier cell named (zv_ccii's source cascodes at L = 0.5, a cascode on
    MNx, a third cascode on the P z-mirror with its vcq replica, a vcn replica, zv_ccii's and
    zv_tia's gate lines decoupled to vdd, zv_tia's reference cascodes and its upper lines over
    an n-well on vdd), and gained 6 dB on code 35 and 9 dB on code 0 at the worst corner
    (27.0 and 17.7 dB before; psrr bench, CI run of 7dc5b19, extracted). The breakdown rerun on
    the redrawn cell (make psrrpaths, doc/runs/psrr_paths.md, every corner, 10 MHz): on code 35
    stage 1's zv_ccii current sources and references are 100 to 129% of vdd to vout, zv_ccii's
    nc -28 to -13%, ladder 1's gates and on-switch driver -10 to -6% each; on code 0 the z
    mirrors give 14 to 257% (stage 1) and 73 to 293% (stage 2), zv_cfol 19 to 75% a stage,
    zv_tia -30 to +55%, and the current sources and references (-166 to -22%) and ladder 1's
    gates and off-switch drivers (down to -231 and -187% at ff_hot) cancel most of it, so
    code 0's figure rests on cancellation between paths that move with the corner. Cause, as
    far as found: the gate lines' decoupling gave more in the schematic runs of the repair than
    the extracted cell reaches; what takes the difference in the extraction is not traced, and
    no path was removed outright. Attempts recorded: the redraw itself (this item), zv_tia's five
    repairs (item 72). Open: a filtered local rail for zv_ccii's sources and z mirrors (an RC
    from vdd with its own decoupling to vss), which the IP's 4.5 V headroom must carry; not
    built. psrr_budget stands in pending with these figures.
79. **The redrawn cell peaks at the fast corners, and flatness misses at four corners.**
    The bw bench on the redrawn, extracted cell (CI run of 7dc5b19): flatness to 20 MHz at
    codes 35 and 0 is 0.45 dB at tt, 0.51 at ss_cold and ss_hot, 0.60 at ff_cold and 0.55 dB at
    ff_hot against the plan's 0.5 dB, where the cell before the redraw gave 0.23 to 0.32 dB at
    tt and the fast corners and 0.77 and 1.05 dB at the slow ones. The slow corners gained
    from a wider band (32.3 MHz at 41 dB at ss_hot, 30.3 before); at ff_cold the response at
    41 dB now peaks by 1.55 dB (0.51 before), stage 2 alone at its top tap by 1.04 dB (0.16
    before) and stage 1 by 0.53 dB (0.32), while the loop bench's least margins moved little
    (56.3 degrees at ff_cold against 57.3). Cause: not traced. The redraw added cascodes on
    zv_ccii's z mirrors and decoupling on the bias lines, which change the capacitance on the
    gain node and X; which of them lifts the closed stages' peaking is not found. Open: the
    resize of the sense paths, which judges flatness on every code at every corner, is the
    next change to the ladders; ripple_20mhz stands in pending with these figures.
80. **make poweroff stopped on the redrawn cell: its deck's xr island was the earlier one.**
    runs/poweroff_paths.py checks the p-well islands written in runs/poweroff_dnw.sp against
    those it measures in the drawn GDS, and stopped with "the deck's p-well islands ... are
    not the drawn": zv_ccii's xr island is 1333.2 um2 / 159.3 um as redrawn (XMNxc and XMNls
    beside the x pair, item 74) against 1155.8 um2 / 144.5 um in the deck. Cause: the deck
    was written during the redraw, before the xr well grew. Fix: the deck's xr diode takes the
    drawn island; the record is rerun on the redrawn cell.
81. **The finger check was cited but never committed.** Item 57, the review table's DR29 row,
    the README and the Makefile's `make fingercheck` named runs/finger_check.py and its record
    doc/runs/finger_check.md, and neither was in the repository: `make fingercheck` stopped on
    the missing script. Cause: the script and record were made in a working tree whose merge
    into the project left them out, and nothing ran the target after. Fix: the script is
    written again with its tests (tests/test_finger_check.py) and its record made on the
    redrawn cell's commit.
82. **Shielding zv_ccii's vbp line and a well of its own for MPC3 do not reach 40 dB.** The
    third attempt at supply rejection. Scratch AC runs at 10 MHz, input-referred, on copies of
    make psrrpaths's whole-IP deck (the redrawn cell extracted with its fingers merged, commit
    3454a47, every corner, codes 35 and 0) with the extracted netlist edited, not kept. Taking
    wire capacitance off zv_ccii's nets by group found the vbp line's the largest on code 35
    at tt: all of the OFC's wire capacitance off gives 47.8 dB against 36.2, vbp's 38
    capacitors off 41.8, nc's 38.6; of vbp's, the 52 fF to vss 38.5 and the 22 fF to nc 37.7.
    Tried, each such capacitor moved onto vdd, as a vdd shield under and beside the line would
    put it (vbp shield), MPC3's body on zq instead of vdd, so that z's drain junction hangs on
    zq (own well), and both. Code 35, base / vbp shield / own well / both: tt 36.2 / 41.9 /
    36.4 / 42.3; ss_cold 37.2 / 40.7 / 37.4 / 41.1; ss_hot 33.0 / 36.6 / 33.1 / 36.9; ff_cold
    38.8 / 47.7 / 39.0 / 48.3; ff_hot 35.6 / 41.3 / 35.8 / 41.5 dB. Code 0: tt 36.6 / 32.3 /
    36.5 / 33.9; ss_cold 28.6 / 27.0 / 28.7 / 27.6; ss_hot 26.8 / 24.9 / 29.2 / 26.9; ff_cold
    42.6 / 35.3 / 40.8 / 36.8; ff_hot 36.0 / 32.0 / 44.1 / 35.7 dB. Cause: the shield gains
    3.5 to 8.9 dB on code 35 but ss_hot stays at 36.9 dB, and on code 0 vbp's coupling cancels
    part of the other paths', so taking it away costs 1.6 to 7.3 dB; the own well gains 2.4 dB
    on code 0 at ss_hot and 8.1 at ff_hot, loses 1.8 at ff_cold and leaves tt and ss_cold within
    0.1 dB. What is left on code 0 at the slow corners is not traced to one element: split
    element by element (tt, code 0, a scratch copy of the paths' split deck), the z mirrors'
    elements give up to 150 mV/V each at vout (MPM1 and MPM2 on one source: 147 from stage 1,
    150 from stage 2) and cancel one another down to the path's sum, so no single element
    carries the 29.5 mV/V of the whole. Not built: with both, code 35 reaches 40 dB at every
    corner but ss_hot (36.9 dB) and code 0 at none (26.9 to 36.8 dB), and either change is a
    redraw of zv_ccii. psrr_budget stands in pending with three attempts (items 72, 78 and this
    one).
83. **The band holds across gain on no corner.** The all-code bench (benches/allcodes.sp, 36
    codes, every corner, the redrawn cell extracted; signoff sims on 02b6f34 with the bench
    added) finds each code's -3 dB point 0.62 (ss_hot) to 0.93 (ff_cold) times code 35's at
    its least and 1.16 to 1.33 times at its greatest, against 15% either way; the least is
    code 23 at every corner and the greatest code 0. Codes 18 to 23 (stage 1's 24 dB tap,
    tap 3) droop 0.51 (ff_cold) to 2.47 dB (ss_hot) more to 20 MHz than code 35, against 0.3
    dB, and flatness to 20 MHz reaches 2.98 dB at ss_hot (code 23). Cause: the codes were
    judged at 35 and 0 alone; between them each tap's sense path (switch and res_high_po)
    sets its own band, and tap 3's path is the slowest. Open: the resize of taps 0 to 4's
    sense paths; across_gain and ripple_20mhz stand in pending with these figures.
84. **A first resize of ladder 1's sense paths brings the band within 15% at four corners,
    not the droop.** Scratch runs of the all-code bench on a copy (8507d51, the redrawn cell
    extracted, every corner, codes 0, 5, 6, 11, ..., 30, 35: each stage-1 tap's first and last
    code), not kept. Each path sized from Zf(k) = Rt(1 - 1/G_k) + G_k(rx + Rs_k), scaled by
    each tap's measured band ratio at tt: tap 4 a 120/264 switch (18 ohm) and res_high_po
    10/0.61 (61 ohm) behind it; tap 3 40/88 (55 ohm) and 5.73/1.70 (170 ohm); tap 2 17/37 (128
    ohm) and 5.73/5.74 (399 ohm); taps 1 and 0 their 10/20 switches with 2.85/7.40 (993 ohm)
    and 1.41/11.11 (2863 ohm); every switch under a quarter of its path. Band over code 35's:
    0.984 to 1.068 at tt, 0.996 to 1.125 at ss_cold, 0.908 to 1.043 at ss_hot, 1.000 to 1.202
    at ff_cold (codes 0 to 2 over 1.15) and 0.980 to 1.065 at ff_hot, against 0.62 to 1.33
    before; code 35's band unchanged (48.7, 39.8, 32.4, 67.8, 58.1 MHz). Droop to 20 MHz beyond
    code 35's: +0.43 dB at tt, +0.36 at ss_cold, +0.70 at ss_hot, +0.27 at ff_cold, +0.43 at
    ff_hot (codes 5, 11, 17: stage 2's 5 dB tap), against 0.3 dB. Cause: tap 5's path is its
    switch and rx alone, so its Zf carries 64 times X's inductive term and code 35 peaks
    (gain +0.36 dB at 20 MHz at tt) where the lower taps, at the same -3 dB point, droop; and
    rx moves about 15% with the corner where the poly paths do not, so code 0 runs 1.20
    times code 35's band at ff_cold when centred at tt. Not built: stage 2's ladder, the loop
    margins on every tap and the supply rejection are not rerun on it; the shape of the lower
    taps (a zero across each sense resistor, or equal damping at tap 5 without more droop at
    code 35) is the next step. across_gain stands in pending with one attempt.
85. **Two shapings of the lower taps' response tried on the first resize, neither taken.**
    Scratch runs as item 84 (the resize of item 84 plus ideal capacitors in ladder 1, codes 0,
    5, 6, 11, ..., 35), not kept. (1) A zero across each sense resistor (1.4, 4, 10 and 23 pF
    across taps 0 to 3's, each about 40 MHz): the lower taps droop more, 0.96 to 1.24 dB at tt
    and 1.04 to 1.46 dB at ss_hot beyond code 35's (0.27 to 0.43 and 0.39 to 0.70 without),
    and code 0's band rises to 1.32 times code 35's at tt. (2) Capacitance from each sense
    node to the string's return: 2.5 and 4 pF at taps 3 and 4 sit on X behind their 170 and
    61 ohm on every code and peak the low codes by up to 9.7 dB at tt (code 0); 30, 100 and
    500 fF at taps 0 to 2 alone move code 0's droop from +0.30 to -0.53 dB but its band from
    1.07 to 1.53 times code 35's, and tap 2's (the 500 fF) by 0.07 dB only. Cause: code 35's
    flatter edge comes from its loop's second-order shape (tap 5's Zf carries 64 times X's
    inductance), so a tap whose sense path is a resistor reaches the same -3 dB point with a
    softer edge and more droop at 20 MHz; a capacitance at the sense node raises the edge and
    the band together, and at taps 3 and 4 it loads X. Open: droop within 0.3 dB of code 35's
    needs each tap's loop to have tap 5's damping, which no sense-path element tried gives;
    across_gain stands in pending with three attempts (items 84 and this one).
86. **The all-code bench's first sweep under-read flatness.** Its first draft swept 100 kHz to
    300 MHz at 40 points a decade (signoff sim at tt on 02b6f34 with the bench added,
    extracted): code 0's flatness to 20 MHz read 0.410 dB against the bw bench's 0.452, and
    code 35's 0.326 against 0.360. Cause: ngspice places a decade sweep's points from its start,
    so the points fell at 18.9 and 20.02 MHz and the last one inside 20 MHz missed the top of
    the rise. Fix: the bw bench's sweep (1 kHz to 1 GHz), on which codes 35 and 0 give the bw
    bench's figures to the last digit (CI run of 6e1f99d).
87. **Records and a fault's header said more than was so.** runs/record.sh, psrr_paths.py,
    stress_volts.py and sweep_record.py wrote "plus the working tree" whether or not the tree
    had changed, and xport_dc.py and stepcheck.sh did not say which files had; the planted
    fault sw36_small said the model's rx01 moves with the switch, which the model bench under
    the fault refutes (rx01 73.697 ohm with and without it, rs1_5 110.4 against 5.43 ohm; DR31).
    Cause: wording written from the intent, not from a run. Fix: runs/tree.py names the commit
    and each changed and untracked file (tests/test_tree.py), used by every record generator;
    the fault's header names rs1_5. Records made before it (psrr_paths, gradient, stress_volts,
    output_dc) keep their old wording until rerun.
