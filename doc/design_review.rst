Design review table
===================

The findings of the design reviews of Zarvia, each with its failing case, its severity, the
fix or the reason for none, the test or run that covers it, and its last result: the review
of the plan (DR1 to DR8), of the first circuit (DR9 to DR11), of the repair and layout plan
(DR12 to DR16), of the x - y correction (DR17 to DR23), the model's sweep (DR24), the
review of the signed-off IP (DR26 to DR34, DR37 to DR39 so far), the review of the
repair plan (DR35, the order of the redraw) and of CI's run time (DR44, its part on CI's run
time), the review of the
signed-off IP at limits (DR51, DR52) and its note on device stress, and the review of two
changes proposed for the redraw of the OFC cell (RA1 to RA12: a clip flag of stage 1 that
re-pulses fs after an overload, and a drive rail that holds the switch cells' gates under
the kit's rating), made by reading and hand arithmetic before either was built. A miss
stays listed as a miss. The other findings, DR25, DR36, DR40
to DR43 and DR45 to DR50, are
not in this table yet: none of their repairs is built, and signoff/pending lists them
(design_review_open).

Runs named below:

- **CI run**: ``signoff run signoff/vga.toml`` and ``signoff run signoff/ofc.toml``, the
  README's test command, in the CI check of a clean clone of 6e1f99d on 8 cores on
  2026-12-25 on the design as committed (the OFC cell as redrawn in 9066f54; every figure of a
  bench that also ran in the CI check of 7dc5b19 is the same there), with ``make
  offsetcorners`` after it, which runs the offset row's samples at the four corners that
  signoff's run leaves out. The OFC cell is its extracted layout in both stages (Magic's
  C-only extraction, parallel fingers merged by ``make extract``); zv_bias, the switches,
  ladders and coupling are schematic.
- **schematic run**: ``signoff run signoff/vga.toml --only spec`` on the same design before
  the cell was drawn, with the well and wire estimates of doc/wells.md in the schematic.
- **variant**: the project's files copied outside the repository with one named change, run
  with ``signoff sim``.
- **records**: ``make stress``, ``make crossings``, ``make mismatch``, recorded in doc/runs/.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 20 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - last result
   * - DR1
     - stage 1's systematic offset times 63 drives W1 to a rail at the temperature ends
     - high
     - compensated translinear CCII+ (same-type Vgs differences at equal density, bootstrap
       cascodes, cascoded sources)
     - gain bench ``w1_dc_v`` at codes 30 and 35, every corner; gain, thd and function rows
     - CI run: w1_dc_v 0.011 to 0.060 V over the five corners; sigma(W1) 100 to 103 mV over the five corners (the offset row's 30 samples each), so at most 0.060 + 3 x 0.103 = 0.37 V by hand, inside the 0.4 V budget; rows met
   * - DR2
     - a single-pole model with open-loop Cp misses the bandwidth by 20 to 30%
     - high
     - per stage and corner, Cp and Lx fitted to that OFC closed on its own ladder at its top
       tap with its real load; rx0 is the OFC's X port alone and the selected switch is in
       Rs_k (rs1_5 at the top tap; DR31); the bench
       prints each stage's parameters beside both bandwidths
     - model bench (``model.bw41_err_pct``, row model_bw), every corner
     - CI run: 0.16 to 0.90% (row 10%); model 32.0 to 68.1 MHz against the transistors' 32.3 to 67.8 MHz
   * - DR3
     - vcm carries the string-1 return and the z replica currents
     - medium
     - z of both OFCs to vdd; string 1's own vcm line with 0.1 ohm of metal; benches read
       against the bench's vcm
     - gain bench, all codes again with vcm behind 50 ohm, the source returned at the vcm pin (``err_vcm50_db``)
     - CI run: moves the gain error by at most 0.0001 dB at every corner
   * - DR4
     - a coarse change steps W1's DC and Cc passes it on
     - high
     - fast-settle switch from Y2 to vcm, closed by fs for 32 clocks
     - function bench ``w2_settle_mv``: with no tone, after codes 0 to 30 and 30 to 24, W2's
       mean 1 to 2 us after fs falls against its mean about 2 to 3 us after
     - CI run: 0.028 to 0.093 mV at every corner; W2 is still settling then, with Rb·Cc, and
       no row bounds its settling
   * - DR5
     - with 5 V up before 1.8 V the level shifters are undefined
     - high
     - latch decided with vddd at 0; the lowest taps' switches on; binary registers
     - startup bench ``tap_err`` (both supply orders, two ramps); sw bench ``off_at_vddd0``
     - CI run: tap_err 0 at every corner; records: off_at_vddd0 = 1 at the three crossings (sw bench, schematic)
   * - DR6
     - make-before-break that needs a second clock edge leaves two taps on
     - medium
     - all lines on one clock edge; the switch turns on faster than it turns off
     - function bench ``x1_exc_mv``, ``x2_exc_mv``; sw bench ``overlap_ns``; the logic bench's
       stopped-clock cases (a load of both ladders, and one of stage 2 alone with the model's
       gain read while the clock is stopped)
     - CI run: X1 up to 242 to 341 mV, X2 up to 45 to 126 mV in the 0.5 us after a load (read on the solver's own points, doc/failures.md, item 47), with the gain right later (function row met); records: overlap 1.5 to 4.1 ns at the crossings (sw bench, schematic); logic bench: 0 failures
   * - DR7
     - the offset budget counted only the followers
     - medium
     - every term sized; matched devices as separate instances
     - offset row (30 fixed-seed samples: tt in signoff's run, ss_cold, ss_hot, ff_cold and ff_hot in ``make offsetcorners``); doc/runs/mismatch_offset.md
     - CI run: sigma 1.577 mV at tt, 1.564 (ff_cold) to 1.604 mV (ss_hot) at the other four corners (row 2.5 mV); 1.11 mV on the schematic run (tt); records (make mismatch, the cell before its redraw): 1.53 to 1.57 mV over the five corners
   * - DR8
     - the follower's gain and distortion had no budget
     - medium
     - bootstrap cascodes, bodies by potential
     - ccii bench ``beta``, ``thd_db`` at 0.45 Vpp
     - records (crossings, ccii block bench, schematic): beta 0.994 to 0.995, THD -75 to -86 dB (budget -55 dB)
   * - DR9
     - the well capacitance on X is missing; bw_ratio 0.36 to 0.43 once counted
     - high
     - the x devices' wells (and those of d2 and the bootstrap cascodes) on xr, driven by a
       tenth-size replica of the x pair; every well carried in the schematic until extraction
     - bw rows with the estimates (schematic run) and extracted (CI run); variant with the
       bodies on x
     - variant, bodies on x (schematic with estimates): ratio 0.28 (tt); schematic run: 0.85 to 0.97; CI run: 0.75 to
       0.86
   * - DR10
     - the 41 dB dip is a loop through the bias line; 20 fF from W1 to ib1 gives 10.6 MHz
     - high
     - zv_tia and zv_cfol mirror from their own diodes, fed by cascoded copies; zv_ccii's
       mirror gates behind a 200 kohm, 2.5 pF filter; no cascode on zv_cfol's sinks
     - bw bench ``ripple_db`` at every corner; ``make stress`` (20 fF added); noise row
     - CI run: ripple 0.45 dB at tt, **0.51 (ss_cold, ss_hot), 0.60 (ff_cold) and 0.55 dB
       (ff_hot): over the 0.5 dB budget**, the redrawn cell's peaking at the fast corners and
       the band's roll-off at the slow ones, not a dip (pending, ripple_20mhz; doc/failures.md,
       item 79); records (make stress, the cell before its redraw): 44.7 MHz (tt), 30.4 MHz
       (ss_hot) against the 20 MHz budget; noise 14.3 nV/rtHz at tt (17.3 before)
   * - DR11
     - stage 1's output range at ss_cold does not hold its amplified offset with full swing
     - high
     - offset sigma 1.58 mV at tt, 1.60 mV at worst (1.89 before); the x - y correction port
       is in the cell, tied off; no servo or trim built (DR17)
     - thd bench ``thd_vos_db``: codes 30 and 35 at +-3 sigma of the offset row's largest
       sigma (4.81 mV), every corner
     - CI run at 4.81 mV (3 x 1.604 mV, ss_hot): thd_vos_db -44.6 (ss_cold) to -74.0 dB (budget
       -40 dB); at 4.64 mV on the cell before its redraw -52.3 (ss_hot) to -73.6 dB
   * - DR12
     - a single-pole Cp a stage cannot bring the cascade within 10%
     - high
     - the model's closed-loop factor with rx = rx0 + s*Lx, second order a stage; Cp and Lx
       fitted to each stage's -3 dB point and peaking (the peaking by a least-squares fit of
       the magnitude up to the -3 dB point, since the stages hardly peak at tt)
     - model bench, every corner; ``make sweep`` on all 36 codes (doc/runs/model_sweep.md)
     - CI run: model_bw 0.16 to 0.90%; the sweep (the cell before its redraw) shows the low
       codes' band 30 to 37% under the transistors' (DR24)
   * - DR13
     - lowering the low taps' sense resistance does not cure DR9
     - medium
     - not used for DR9 (the replica is); taps 0 to 3 of ladder 1 were shortened later only to
       equalise the bands once X's wells were off X
     - bw_ratio and pm_stage2 at every corner
     - CI run: ratio 0.75 to 0.86; pm_stage2 57.8 to 63.3 deg
   * - DR14
     - matched sets span wells at different potentials
     - high
     - bodies by potential: islands na, xr (zv_ccii), na, w (zv_cfol) and their n-wells;
       matched sets inside one island
     - lvs of signoff/ofc.toml; offset row; gain ``w1_dc_v``
     - CI run: lvs passes; offset and w1_dc_v as DR1 and DR7
   * - DR15
     - a fault patched into the drawn cell's schematic changes nothing simulated
     - medium
     - the layout fault patches layout/tia.tcl (Cp at its former size), caught by lvs; the
       circuit faults patch blocks that stay schematic: stage 1's 36 dB switch at the 32 dB
       tap's size (ip/lad1.spice; the tap's series resistance, the model's rs1_5, rises), caught by
       bw_ratio; Cc at a tenth (ip/cc.spice), caught by hp_corner; the logic fault drops
       g2_5 from g2_0n's OR (rtl/gain_ctrl.sv), caught by the logic bench
     - faults checks of signoff/ofc.toml and signoff/vga.toml
     - CI run: every fault caught (faults passes in both): with the small switch bw_ratio 0.27
       to 0.38, with Cc at a tenth hp_corner 338 to 483 kHz over the five corners
   * - DR16
     - sizing alone cannot give stage 1 the range DR11 asks for
     - high
     - the correction port is in zv_ccii (two 20 uA pairs on nc and pc); the lower offset met
       DR11's cases without a servo or trim
     - ccii bench ``port_up_mv``, ``port_down_mv``; ``thd_vos_db``
     - records (crossings, ccii block bench, schematic): port range +-11.3 to +-17.5 mV at x; thd_vos_db as DR11
   * - DR17
     - a servo fights an offset that does not depend on the tap and throws W1 by 0.2 to 0.6 V
       after a coarse step up
     - high
     - no servo built; a static trim at 36 dB is preferred if a correction is ever needed
     - none while no servo is built
     - not built (pending, offset_correction)
   * - DR18
     - the correction's range falls short at ss_cold (+-4.7 mV with 10 uA tails)
     - medium
     - 20 uA tails, cascoded
     - ccii bench ``port_up_mv``, ``port_down_mv``
     - signoff sim ccii at tt, schematic block: +-13 mV; records (crossings, schematic block): +-11.3 mV at ss with low R, -40 C
   * - DR19
     - a servo's capacitor starts at a rail at power-up (windup)
     - medium
     - no servo built
     - none while no servo is built
     - not applicable to the circuit as built
   * - DR20
     - with a servo, the offset row would read the servo's leftover error
     - medium
     - the port is tied to vcm in the offset bench, as in the IP; the row is before trim
     - offset row, every corner (signoff's run and ``make offsetcorners``)
     - CI run: sigma 1.564 to 1.604 mV over the five corners (1.577 at tt)
   * - DR21
     - the tied port's uncascoded tails move W1 by up to 31 mV at the fast corners
     - low
     - cascoded tails
     - gain ``w1_dc_v`` at every corner
     - CI run: 0.011 (ff_cold) and 0.060 V (ff_hot)
   * - DR22
     - an NMOS pair sinking from pc has no drain voltage
     - low
     - a PMOS pair sourcing into pc
     - ccii bench ``thd_db``
     - signoff sim ccii at tt, schematic block: -91 dB (-51 dB with the NMOS pair)
   * - DR23
     - the static trim is not specified
     - low
     - not built
     - none
     - not built (pending, offset_correction)
   * - DR24
     - the model's only s² term is G·Lx, so Lx fitted at the top tap (2.5 times X's own
       inductance on stage 1, 48 times on stage 2) shrinks 32-fold toward tap 0 while the
       stages' extra loop phase does not: the model's band at 6 dB is 30 to 37% under the
       transistors'
     - medium
     - none in the model, which keeps the specification's equations; a term
       Cp·Zf0·τe in s² (τe fitted at the same top taps, 1.64 and 1.72 ns at tt) kept all 36
       codes within -4.6 to +7.9% at tt in a scratch calculation (Python, on the model bench's
       tt block runs of the extracted cell and a scratch AC run of all 36 codes), not built
     - ``make sweep`` (doc/runs/model_sweep.md), model against the transistors at codes 0 and 35
     - records (model against extracted): -30.2 to -37.1% at code 0, -1.1 to -1.8% at code 35
       (pending, model_low_codes)
   * - DR26
     - supply rejection poor and unmeasured: 1 V on vdd, vcm held, input at rest, standard load
     - high
     - redrawn: zv_ccii's source cascodes at L = 0.5, a cascode on MNx, a third cascode on
       the P z-mirror with its vcq replica, a vcn replica, gate lines decoupled to vdd; zv_tia's
       reference cascodes, its lines decoupled to vdd and its upper lines over an n-well on
       vdd; not met: what is left is stage 1's zv_ccii sources and references on code 35 and
       the z mirrors on code 0 (doc/failures.md, items 72 and 78); a vdd shield on zv_ccii's
       vbp line and MPC3 in a well of its own, tried on the extracted netlist, reach 36.9 dB on
       code 35 at ss_hot and no corner on code 0, not built (item 82)
     - psrr bench ``psrr_c35_10m_db``, ``psrr_c0_10m_db``, ``psrr_min_db`` (stretch rows, every corner)
     - CI run: input-referred at 10 MHz 33.0 (ss_hot) to 38.8 dB (ff_cold) on code 35 and 26.8
       (ss_hot) to 42.6 dB (ff_cold) on code 0, against 27.0 to 31.2 and 17.7 to 21.0 dB before
       the redraw (pending, psrr_budget)
   * - DR27
     - releasing fs under a signal stores the signal on Cc
     - high
     - in part: the datasheet's fs row asks that stage 1's code change while the input is quiet
     - the gain-change bench with a tone, not built
     - no run yet (pending, design_review_open)
   * - DR28
     - a floating or mis-tied deep n-well passes DRC, LVS and extraction, since no device has
       it as a terminal
     - medium
     - the project's own check on the drawn cell: every deep n-well on vdd and no net that only
       capacitors touch (layout/dnw_check.py, in make test); the signoff gap stands in
       pending (dnw_ties, a 'tool:' row)
     - ``make dnwcheck``; tests/test_dnw.py with the planted cut tie (tests/planted/cfol_dnw_tie_cut.patch); ``make dnwcut``
     - make dnwcheck on the drawn cell: pass; on the planted cut the check fails (a deep n-well on
       dw_35140_37540#, touched only by capacitors) while signoff's drc, lvs and pex pass
       (doc/runs/dnw_tie_cut.md)
   * - DR29
     - the finger-merged netlist moves the operating point against Magic's per-finger netlist
     - medium
     - repaired: the merge keeps each finger's w, with m and mult the set's count (nf does
       not: ngspice bins on the whole w; doc/failures.md, item 57)
     - ``make netcompare`` (doc/runs/netlist_compare.md); runs/finger_check.py
       (doc/runs/finger_check.md)
     - before, W1 - vcm at code 35 merged against per-finger 32.7 / 40.7 mV (tt), 88.4 / 113.0
       (ss_hot); with the repair, on the cell before its redraw, 40.69 / 40.69 (tt) to
       112.95 / 112.96 mV (ss_hot); on the redrawn cell (make netcompare on 1c29baf), -49.91
       (tt), -41.56 (ss_cold), 21.62 (ss_hot), -10.78 (ff_cold) and -60.21 mV (ff_hot) in both
       netlists to the printed 0.01 mV, bw41 within 0.002 MHz, offset.vos_mv within 0.0001 mV;
       one device's current in the merge's form within 2.3e-8 of the drawn fingers at every
       case of the finger check (doc/runs/finger_check.md; the nf form up to 3.9% off)
   * - DR30
     - the translinear loop's sources XMPSC and XMNSC lie off their references' arrays
     - medium
     - repaired in the redraw: XMNSC in two halves (end dummies each) on either side of the
       XMNSA/XMNRa array, XMPSC in two halves in the row under the XMPSA/XMPR array, centred on
       its centre; measured by a 1% gradient of current factor across the cell, each device's
       by its drawn position
     - ``make gradient`` (doc/runs/gradient.md)
     - before: XMPSC 60.5 um and XMNSC 101.7 um from their references' centroids; 1% across the
       width moved x - y by 0.76 mV (tt) and 0.99 mV (ss_hot). After (make gradient on the
       redrawn, extracted cell, 1c29baf): XMPSC 0.0 um across and 33.4 um under its
       references' centroid, XMNSC 0.0 and 0.5 um; 1% across the width moves x - y by 0.013 mV
       (tt) and 0.016 mV (ss_hot), 1% across the height 0.19 and 0.25 mV (XMPSC's row; the array's
       row is full)
   * - DR31
     - two claims about rx0 false: the planted fault's header said the model's rx01 moves with
       the switch, and the datasheet and this table said rx0 is X's impedance through the
       selected switch; the model bench reaches X through 1 Gohm, so rx0 is the OFC's port
       alone, and the switch is in rs1_5
     - low
     - the fault's header (tests/faults/sw36_small.patch), the datasheet's model section and
       DR2's and DR15's rows name rs1_5 and the model's bandwidth
     - the model bench at tt under the fault (``signoff sim signoff/vga.toml model --corner
       tt`` on a copy with the fault's patch applied, bc80690; OFC extracted, the model in
       Icarus), against the CI run
     - under the fault rs1_5 110.4 ohm (5.43 without it), rx01 73.697 ohm (73.7 without it),
       the model's band at 41 dB 17.9 MHz against the transistors' 18.1 MHz (48.5 and 48.6
       without it);
       the claims corrected
   * - DR32
     - two budgets missed and not listed: input noise (plan 10 nV/rtHz) and bias start-up
       (plan 2 us)
     - low
     - both listed in signoff/pending and the datasheet's Not met with their figures
       (noise_budget, startup_budget); neither is met
     - the pending list that CI prints; noise and startup benches, every corner
     - CI run: noise 11.9 to 17.5 nV/rtHz (14.3 at tt), start-up 2.7 to 6.6 us (4.4 at tt),
       both listed
   * - DR33
     - flatness and band taken on codes 35 and 0 alone; stage 1's 24 dB tap (codes 18 to 23)
       rolls off first
     - high
     - measured: the all-code bench (benches/allcodes.sp) runs every code at every corner in CI
       with stretch rows on the band and droop across gain and on flatness, recorded per code
       (make allcodes, runs/allcodes_record.py); the resize of the sense paths tried in scratch
       runs (doc/failures.md, items 84 and 85), not built
     - all-code bench ``allcodes_band_low``, ``allcodes_band_high``, ``allcodes_droop``,
       ``allcodes_ripple`` (stretch rows, every corner); doc/runs/allcodes.md
     - CI run: band 0.621 (ss_hot, code 23) to 1.327 (ff_cold, code 0) times code 35's,
       droop beyond code 35's up to 2.47 dB (ss_hot, code 23), flatness up to 2.98 dB: not met
       (pending, across_gain and ripple_20mhz). Its lesser note, THD at 10 MHz: -42.4 dB at
       ss_hot, code 35 (make thdhf, doc/runs/thd_inband.md, extracted)
   * - DR34
     - a resize of the sense paths moves the weakest loop where ofc_pm does not look (the cell's
       bench closed stage 1 on tap 5 only)
     - medium
     - benches/ofc.sp closes the drawn cell on every tap of both ladders (both stages on the
       loop bench's 11 codes, 22 loops) and prints the least with its stage and code; the loop
       bench prints each stage's least-margin code; the resize is not built, so the paths stay
       as they were
     - ``signoff run signoff/ofc.toml`` (ofc_pm); loop bench ``pm1_code``, ``pm2_code``
     - CI run: ofc_pm 56.3 deg at ff_cold (stage 1, code 30: its 36 dB tap), 60.3 at tt; met
   * - DR35
     - a redraw after the model and every-code work would leave their records on a cell that no
       longer exists
     - medium
     - the redraw comes first and in one pass: zv_ccii's supply repair and source arrays,
       zv_tia's, zv_cfol's symmetric clip and z enable, and the merge with each finger's w,
       drawn and extracted together; the overload repair and the switch cells' stress are not
       in it (RA1 to RA12); the model and every-code work follow on this cell
     - ``signoff run signoff/ofc.toml`` (DRC, LVS, ofc_pm) and the IP's CI run on the redrawn
       cell; the records rerun on it name its commit
     - CI run: SIGNOFF PASS on both configurations with the redrawn cell
   * - DR37
     - 0.5 dB to 20 MHz at every corner contradicts the margin row: equalising the taps to
       code 35 leaves code 35's own droop (1.05 dB at ss_hot on the cell before its redraw)
     - medium
     - the flatness budget in two parts in signoff/pending: across gain (across_gain: every
       code's band within 15% of code 35's and its droop within 0.3 dB of code 35's) and
       absolute (ripple_20mhz, on every code); never closed by cutting Cp
     - all-code bench (stretch rows, every corner)
     - CI run: code 35 droops 0.52 dB to 20 MHz at ss_hot (its band 32.3 MHz) and rises 0.04
       dB at ss_cold and 0.36 to 0.55 dB at tt and the fast corners; both parts not met
       (pending)
   * - DR38
     - the supply repair aimed at zv_ccii's nc node, which the breakdown does not bear out
     - high
     - the redraw aimed at the paths the breakdown names (DR26's row); the breakdown rerun on the
       redrawn cell
     - ``make psrrpaths`` (doc/runs/psrr_paths.md)
     - records at every corner, 10 MHz, before the redraw: code 35, stage 1's zv_ccii current
       sources and references 88 to 98% of vdd to vout, nc -24 to -13%; code 0, the z mirrors
       of both stages 96 to 122%, zv_tia 27 to 33%, the switches -91 to -71%. On the redrawn
       cell (make psrrpaths on 1c29baf): code 35, the current sources and references 100 to
       129%, nc -28 to -13%; code 0, the z mirrors 14 to 293%, zv_cfol 19 to 75%, zv_tia -30 to
       +55%, the current sources and references -166 to -22%, ladder 1's gates and off-switch
       drivers down to -231 and -187% (ff_hot): not met (pending, psrr_budget)
   * - DR39
     - the OFC cell draws a systematic X-port current that sets the output's DC on every code
     - medium
     - redrawn: the P z-mirror's output held at its diode side's Vsd by a third cascode (MPC3 on
       vcq), the N mirror's cascode bias from a replica (vcn); zv_tia's references cascoded
     - gain bench ``vout_dc_max_mv`` (stretch row output_dc, 20 mV, every corner); ``make
       outputdc`` (doc/runs/output_dc.md, every corner; its closure prints what the three terms
       leave, doc/failures.md, item 76)
     - CI run: largest |vout - vcm| over the 36 codes 1.2 (ss_cold), 3.3 (tt, ff_cold), 5.3
       (ss_hot) and 10.7 mV (ff_hot), met, against -7.9 to 79.4 mV before the redraw; records
       (make outputdc on 1c29baf): stage 2's X-port current -0.31 to -2.35 uA (-3.3 to -15.7
       before), its largest term now the N mirror's copy error (-0.30 to -2.04 uA), the P
       mirror's -0.06 to 0.19 uA (3.3 to 12.2 before)
   * - DR44
     - the time-step check made when CI's run time was cut left out the function bench's
       X-node excursions and W2's settling, which a coarser step would clip; records made
       before a later change of the circuit go stale
     - medium
     - the time-step record holds every figure of the function bench at tt and ss_hot (the
       function row's least margin) before, after and with the step halved, X excursions and
       W2's settling at 5%; its first run found the excursions read on the 1 ns print grid
       (doc/failures.md, item 47), now read on the solver's own points. After the redraw of the
       OFC cell the check is rerun on the function, overload and start-up benches and README
       and datasheet are refreshed from the CI run of the redrawn cell; the thd bench, whose
       offset value changed, is rechecked at tt, ss_cold and ss_hot (runs/halfstep/thd.patch); the
       stress, crossings, mismatch and sweep records are not rerun on the redrawn cell
     - ``make stepcheck`` (doc/runs/step_function.md, step_overload.md, step_startup.md,
       step_thd.md; the new in-band THD bench's step_thdhf.md)
     - records on the redrawn cell (1c29baf): with the step halved every figure of the
       function bench (tt, ss_hot) and the overload bench (tt, ss_cold, ff_hot) stays within its
       resolution: the gain error moves by at most 0.00003 dB, X1 by 0.015%, W2's settling by
       0.025%, the overload baselines by at most 0.021 mV. The start-up bench (tt, ss_cold): the start-up time moves by 0.07 us
       at tt and 0.005 us at ss_cold against its 0.1 us resolution. The thd bench (3454a47;
       tt, ss_cold, ss_hot): every THD figure moves by at most 0.011 dB against its 1 dB
       resolution. The in-band THD bench, new (d39e789; tt, ss_hot): at most 0.03 dB. Before the redraw the
       excursions read on the print grid were 18% (X1, tt) and 59% (X1, ss_hot) low
   * - DR51
     - an overload is rectified onto Cc and leaves the baseline off for 9 to 14 us
     - high
     - W1's clip made symmetric about vcm (a PMOS diode in zv_cfol's output NMOS drain, MPDo):
       not enough, since Cc keeps the clipped wave's mean about W1's rest and the last half
       cycle's step (doc/failures.md, items 60 and 61); an fs re-pulse from a clip flag was
       read for faults and not built (RA1 to RA6, item 64); not met
     - overload bench ``base1us_max_mv``, ``base5us_max_mv`` (stretch rows, every corner); ``make stepcheck BENCH=overload`` (doc/runs/step_overload.md)
     - CI run: 88 to 175 mV 1 us after, 27 to 37 mV 5 us after, 9.4 to 13.1 us to within 4 mV;
       W1 clips at -0.86 / +0.86 V (ss_cold) to -1.42 / +1.40 V (ff_hot), against -0.87 / +1.02
       and -1.44 / +1.55 V before (pending, overload_recovery)
   * - DR52
     - vcm applied while vdd is off draws tens of mA through forward-biased junctions
     - medium
     - the datasheet's absolute maximum ratings and supply order (pins at most 0.3 V above an
       unpowered supply, or 1 mA; rst_n after vcm is valid); the start-up bench's vcm-first
       case; the power-off paths listed beside the cell (doc/wells.md, Power-off paths): the
       tap gates' and the fast-settle switch's PMOS junctions to their n-wells on vdd carry all
       but 0.2 mA, the p-well to deep n-well diodes (w1, vout) about 1%; no repair of the paths
     - startup bench ``icm_off_ma``, ``vcm_off_v``; ``make poweroff`` (doc/runs/poweroff_paths.md)
     - CI run: 40.7 mA at tt, vcm pulled to 2.09 V; 30.4 (ss_cold) to 54.8 mA (ff_hot) over the
       corners (doc/failures.md, item 55); the vcm-first case with the time step halved within
       its resolution at tt and ss_cold (doc/runs/step_startup.md); records (make poweroff on
       the redrawn cell, 6df6f6f): 42.94 mA at tt and 48.20 mA at ff_hot with vcm at 2.5 V
   * - stress (lesser note)
     - no check of gate-oxide and junction voltages against the kit's rating for g5v0d10v5
     - medium
     - recorded: every g5v0d10v5 device's largest magnitudes of Vgs, Vgd, Vgb, Vds, Vdb and Vsb in the
       start-up, function and sw benches at ff_hot with every node saved; what exceeds 5.5 V is
       listed for the redraw
     - ``make devstress`` (doc/runs/stress_volts.md)
     - records on the redrawn cell (make devstress on 1c29baf): up to 5.76 V gate to drain in
       the switch cells' level shifters and drivers on their edges (function and sw benches);
       of the OFC cell only zv_cfol's ze inverter, by up to 7 mV, and zv_ccii's z node 3 mV
       below vss in the start-up bench; source to body at most 5.71 V (pending, device_stress)
   * - RA1
     - A clip flag that compares nc and pc with device thresholds fires inside the legal swing at 4.5 V: pc reaches 0.50 V at W1 = vcm - 0.41 V (DR11), a 0.8 Vpp tone at code 30; fs would then chop every cycle of a legal tone
     - high
     - not built: a flag must sense a quantity that moves by volts only in a clip (g - w, or a source leaving saturation by replica), with hysteresis, proven at 4.5 V with the offset at +-3 sigma
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA2
     - Re-closing fs automatically after a clip stores the wanted signal's instantaneous value on Cc whenever one continues (0.4 V at full scale, 111 mV 5 us after at Rb·Cc = 3.9 us, by hand); a 100 kHz overload re-triggers fs within the burst
     - medium
     - not built; DR51's case (an overloaded chirp spoiling the next) is better met by a settle between chirps at the sequencer's request; any repair's overload bench gains a burst inside a continuing tone
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA3
     - An automatic re-pulse needs the 100 MHz clock running through reception, which the design lets stop (DR6) and whose coupling into the IF was never measured
     - medium
     - not built; a clock-running spur case would come first
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA4
     - The proposed logic left undefined a flag rising again in the run-down (it does at code 0 in the overload bench), an unknown or unpowered flag input in reset, its asynchronous timing path and its priority against a load
     - low
     - not built; each case to be defined in gain_ctrl with bench cases and a false path in the constraints
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA5
     - The scratch run behind the re-pulse drove fs from the bench at three corners, code 35 only, not from a flag
     - low
     - not built; a closed-loop overload bench with flag and logic at every corner and both codes would be its test
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA6
     - A flag in the drawn cell loads stage 2's nc and pc, kicks the cell's reference lines at the clip's end, and needs a 5 V to 1.8 V shifter
     - low
     - not built; an enable tied off in stage 2 and a mirror leg of its own
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA7
     - An NMOS source follower on vdd gives vdd less a threshold, not a 5.1 V rail: about 3.3 to 3.6 V at 4.5 V turns every transmission gate's NMOS off (Ron 2 to 3 times, bw41 about 10 to 15% lower, by hand) and forward-biases the gates' wells in an overload
     - high
     - not built: a regulating rail (PMOS pass device or shunt clamp) with a set point between about 4.6 and 5.15 V at every corner needs a temperature-compensated reference in the bias block; or the gates' bodies on terminals of their own
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA8
     - Keeper gates, MIM returns and the fast-settle switch of zv_cc (the worst device, 5.756 V) would stay on vdd
     - medium
     - not built; every port of every switch cell on the rail
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA9
     - A rail taken from the bias is absent for 2.7 to 6.4 us at power-up: the gates' wells charge it through junctions from vcm, tap 0 cannot close from vdd = 3 V (DR5), fs may end before its switch has a supply
     - medium
     - not built; a rail that ramps with vdd without the bias, and the start-up bench's cases rerun
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA10
     - The switches' vdd paths cancel 71 to 91% of code 0's supply coupling today (psrr paths at 10 MHz); a quiet rail removes that and code 0 falls by about 5 dB (by hand)
     - medium
     - not built; a rail is judged together with the supply repair, the breakdown rerun with the rail as its own path, never matched capacitance
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA11
     - A 50 mV droop target asks for 530 pF of MIM a ladder, guards the harmless direction and gives the rail no sink
     - low
     - not built; reservoir from each ladder's measured charge a change, and a sink
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
   * - RA12
     - The 5.2 V limit on the switch cells' own supply was found at ff_hot on one pair; the cold corners kick harder
     - low
     - not built; stress at ff_cold and ff_hot on the whole IP with the chosen rail
     - review by reading and hand arithmetic of the two proposed changes (no simulation)
     - open: neither change built (pending, overload_recovery and device_stress)
