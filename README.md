# Zarvia

Zarvia is a digitally stepped IF variable-gain amplifier for the baseband receiver of an
automotive FMCW radar: 6 to 41 dB in 1 dB steps, on SKY130's g5v0d10v5 devices, one supply of
4.5 to 5.5 V, -40 to 125 C. It is two operational-floating-conveyor (OFC) current-feedback
stages in cascade. Stage 1 steps 6 to 36 dB in 6 dB steps, stage 2 steps 0 to 5 dB, and the two
are AC-coupled through a MIM capacitor. Each stage's gain is the ratio of a res_high_po string.
X reaches exactly one tap through a transmission gate and a sense resistor that carry only the
loop's error current (Kelvin tap selection). The sense resistor is chosen per tap so that every
tap sees nearly the same feedback impedance. The CCII+ in front of each loop is a compensated
translinear follower: x - y is a difference of same-type gate-source voltages.

The OFC cell (zv_ofc: CCII+, transimpedance stage with its MIM Cp, output follower) is drawn
in Magic from the kit's generators by the scripts in layout/, DRC and LVS clean, and its
extraction takes its place in both stages. The bias, switches, ladders and coupling are
schematic with estimated wire loads. A real-number SystemVerilog model (model/) takes its
parameters from block runs on the drawn cell at each corner; the gain logic (rtl/) has a
self-checking bench around the model, a reset test, and a run through the kit's stock
OpenROAD flow (flow/). The datasheet is doc/datasheet.md and the port note
doc/port_note.md.

```
            200R                       Cc 15 pF (MIM)
 mixer ---/\/\--- vin -> [OFC1 6..36 dB] --||--+--> [OFC2 0..5 dB] --> vout -> 2 pF || 10 k
                          | ladder 1 (6 taps)   Rb 200 k to vcm, fs switch | ladder 2 (6 taps)
 vcm (vdd/2) -------------+ own return line     +----------------------------+
 gain[5:0], load, clk, rst_n -> gain_ctrl (1.8 V) -> g1, g2 one tap a ladder, fs -> switches
 bias: constant-gm beta multiplier -> one current per OFC; z of both OFCs off (ze -> vss), z -> vdd

 OFC = zv_ccii (compensated class-AB CCII+, wells on a replica of X, x - y correction port)
       -> zv_tia (common gate into the gain node, MIM Cp 0.61 pF)
       -> zv_cfol (class-AB output follower, currents mirrored to z while ze is high)
       zv_ccii takes the OFC's 25 uA, filters its mirror line (200 k, 2.5 pF) and feeds
       zv_tia and zv_cfol their own 25 uA each
```

## Pins

| cell | pin | what |
|---|---|---|
| zv_vga | vin | input, from the mixer through 200 ohm; the source returns to the vcm pin itself, and its DC must equal vcm's (the datasheet's Pins) |
| zv_vga | vout | output W2 (2 pF || 10 kohm load in the benches) |
| zv_vga | vcm | common-mode pin, vdd/2 from outside; it carries ladder 1's signal current, so an impedance in its feed that the source does not share lowers stage 1's gain at low frequencies, and with a 10 ohm feed it can put the lower corner above 100 kHz (by hand; no run of the project measures this case) |
| zv_vga | g1_0n, g1_1 .. g1_5 | stage-1 tap lines (6, 12 .. 36 dB), 1.8 V; tap 0 active low |
| zv_vga | g2_0n, g2_1 .. g2_5 | stage-2 tap lines (0 .. 5 dB), 1.8 V; tap 0 active low |
| zv_vga | fs | fast-settle line, high for 32 clocks after a stage-1 change and after reset |
| zv_vga | vdd, vss, vddd | 4.5 to 5.5 V; ground; 1.62 to 1.98 V logic supply of the tap lines |
| zv_ofc | y, x, w, z | high-impedance input, low-impedance X port, output, current output |
| zv_ofc | ib | 25 uA bias current in |
| zv_ofc | ze | z on: tied to vdd, I(z) follows I(w); tied to vss, the replicas and z mirrors draw nothing and z is open; tied to vss in both stages of zv_vga |
| zv_ofc | tp, tn | x - y correction: tp - tn up moves x down, +-11 to +-18 mV at +-1 V (ccii bench, schematic block, doc/runs/crossings.md); tied to vcm in both stages of zv_vga |
| zv_ofc | vdd, vss | supply, ground |

## Commands

- `make`: builds the gain logic for ngspice's co-simulation (build/rtl), draws the OFC cell
  and extracts it (build/layout, build/extracted), then runs every bench once at tt, one
  after another, printing each bench's figures and rows as `signoff sim` gives them (a
  `signoff sim` line is no sign-off). 30.6 min wall time on a clean clone of 6df6f6f
  (one ngspice run at a time, so the cores do not matter; the two-core CI run shared the
  machine for most of it).
- `make test`: the project's pytest cases, the deep n-well check on the drawn cell, then
  `signoff run signoff/ofc.toml` and `signoff run signoff/vga.toml` whole, each with one
  ngspice run a core, then the offset row's samples at the four corners signoff leaves out
  (make offsetcorners). This is the README's test command, which `.ci/run` calls after its
  install; its wall time is CI's (below, under Results) less the install: 13.9 min on 8 cores
  on a clean clone of 7dc5b19, whose CI took 14.0; CI of 6e1f99d, with the all-code bench and
  ofc_pm on 22 loops, took 16.9 min.

## Results

`signoff` is the tool the project needs for sign-off (installed on this machine). Its last
line is its verdict, and only SIGNOFF PASS is signed off. `signoff run signoff/ofc.toml` (the
drawn cell alone) and `signoff run signoff/vga.toml` (the IP, with its three planted faults)
both end SIGNOFF PASS on the redrawn OFC cell: every row of the specification passes at every
corner (the offset row's four corners besides tt by the project's own `make offsetcorners`,
below). model_bw passes signoff, but its figure agrees by construction (the model's Cp and Lx are
fitted at the code it judges), so it is not counted as met. What stays open is listed in
signoff/pending: two checks that signoff cannot make,
with the project's own standing in (the offset row beyond tt, the deep n-well ties); the
project's own budgets (flatness to 20 MHz, power, noise, bias start-up, supply rejection,
overload recovery, gate voltages in the switch cells); the model's band on the low codes;
stage 1's offset correction; and the findings of the design review whose repair is not built
or is built in part (design_review_open). The output's DC, a budget missed before the redraw,
is now met.

The figures below were made by the CI check of a clean clone (`.ci/run`, the README's test
command: `signoff run` on signoff/ofc.toml and signoff/vga.toml, then `make offsetcorners`) of
commit 6e1f99d on 2026-12-25; it took 16.9 min on 8 cores and 51.2 min under `taskset -c
0,1` (other runs used cores 2 to 7 for part of the two-core run; 389 pytest cases passed; doc/runs/ci_profile.md gives each bench's minutes at each
corner). It adds the all-code bench with its stretch rows and closes the drawn cell on every
tap of both ladders in ofc_pm to the run of 7dc5b19 (14.0 min on 8 cores, 69.8 on two), whose
circuit it shares: every figure of a bench that both ran is the same in the two runs (the
datasheet's generated tables differ in the all-code bench's alone). The commits after
6e1f99d add the in-band THD bench, which no row uses, so CI does not run it (`make thdhf`),
with its 4 tests, and change the docs and records. The circuit is the OFC cell as redrawn in 9066f54
(zv_ccii's supply cascodes, replicas and source arrays, zv_tia's reference cascodes and z
hold, zv_cfol's symmetric clip and z enable) with every other block as before; every figure
below is from the 8-core run of 6e1f99d unless named. The offset row holds at every corner: signoff runs its 30 fixed-seed samples at tt
(the locked row lists no corners, and signoff then runs a row's samples at the typical corner
alone; signoff/pending, offset_sigma_corners), and `make offsetcorners`, in `make test` after
signoff, runs the same 30 samples at the other four corners and fails on a sigma above the
row's 2.5 mV. "Extracted" means the OFC cell is its extracted layout in both stages (Magic's
C-only extraction with each set of parallel fingers merged into one instance of the drawn
finger's w with m and mult the count, `make extract`; within 0.01 mV of Magic's per-finger
netlist at every corner, make netcompare, doc/runs/netlist_compare.md) while the other blocks
are schematic; signoff's own lines print such mixed runs as "on the schematic".

| row (locked) | limit | from | tt | worst corner (extracted) | status |
|---|---|---|---|---|---|
| bw_41db: -3 dB bandwidth at 41 dB | >= 10 MHz | extracted | 48.6 MHz | 32.3 MHz (ss_hot) | met |
| bw_ratio: bw at 41 dB / bw at 6 dB | >= 0.5 | extracted | 0.821 | 0.754 (ff_cold) | met |
| hp_corner: interstage lower corner | <= 100 kHz | extracted | 52.8 kHz | 69.2 kHz (ff_cold) | met |
| gain_error: all 36 codes at 1 MHz | <= 1 dB | extracted | 0.144 dB | 0.207 dB (ss_hot) | met |
| step_error: 35 steps at 1 MHz | <= 0.3 dB | extracted | 0.087 dB | 0.087 dB (ff_cold) | met |
| thd: 0.8 Vpp out, 1 MHz, 41 dB | <= -40 dB | extracted | -78.9 dB | -59.0 dB (ss_hot) | met |
| offset_sigma: stage 1 at 36 dB, 30 samples | <= 2.5 mV | extracted | 1.58 mV | 1.60 mV (ss_hot; four corners by make offsetcorners) | met |
| pm_stage1: least over the taps | >= 45 deg | extracted | 60.3 deg | 56.3 deg (ff_cold) | met |
| pm_stage2: least over the taps | >= 45 deg | extracted | 60.5 deg | 57.8 deg (ff_cold) | met |
| power: 5.0 V, typical | <= 35 mW | extracted | 29.6 mW | (tt only) | met |
| model_bw: model vs transistors at 41 dB | <= 10 % | model and extracted | 0.17 % | 0.90 % (ss_hot) | passes signoff, but fitted where judged: not counted as met (pending, model_bw_fit) |
| function_tt: whole IP with the logic | <= 1 dB | extracted | 0.115 dB | (tt only) | met |
| function: the same at every corner | <= 1 dB | extracted | 0.115 dB | 0.176 dB (ss_hot) | met |
| startup: vdd at 90% to bias within 5% | <= 10 us | extracted | 4.4 us | 6.6 us (ss_cold) | met |
| logic_bench: failed checks around the model | 0 | Icarus | 0 | (no corners) | met |
| logic_reset: output bits unknown after reset | 0 | Icarus | 0 | (no corners) | met |
| logic_clock: period of the routed logic | <= 10 ns | OpenROAD, sky130hd | 10 ns | (slow and fast) | met |
| logic_setup, logic_hold: worst slack, 5% derate | >= 0 | OpenROAD, sky130hd | - | 4.55 ns (slow), 0.104 ns (fast) | met |
| logic_route: DRC and antenna violations | 0 | OpenROAD, sky130hd | 0 | - | met |
| bw_41db_stretch (gates nothing) | >= 20 MHz | extracted | 48.6 MHz | 32.3 MHz (ss_hot) | met |
| noise stretch (gates nothing), .noise estimate | <= 20 nV/rtHz | extracted | 14.3 | 17.5 (ss_hot) | met |
| ofc_pm (signoff/ofc.toml): the drawn cell, least of its 22 loops (both stages, every tap) | >= 45 deg | extracted | 60.3 deg | 56.3 deg (ff_cold) | met |
| psrr_c35 stretch (gates nothing): input-referred, 10 kHz to 10 MHz, code 35 | >= 40 dB | extracted | 36.2 dB | 33.0 dB (ss_hot, at 10 MHz) | missed |
| psrr_c0 stretch (gates nothing): the same, code 0 | >= 40 dB | extracted | 35.8 dB | 26.8 dB (ss_hot, at 10 MHz) | missed |
| output_dc stretch (gates nothing): largest \|vout - vcm\| over 36 codes | <= 20 mV | extracted | 3.3 mV | 10.7 mV (ff_hot) | met |
| overload_1us stretch (gates nothing): baseline 1 us after a burst | <= 4 mV | extracted | 138 mV | 175 mV (ff_hot) | missed |
| overload_5us stretch (gates nothing): baseline 5 us after a burst | <= 4 mV | extracted | 37 mV | 37 mV (tt) | missed |
| allcodes_band_low stretch (gates nothing): least band over the 36 codes / code 35's | >= 0.85 | extracted | 0.777 (code 23) | 0.621 (ss_hot, code 23) | missed |
| allcodes_band_high stretch (gates nothing): greatest band over the 36 codes / code 35's | <= 1.15 | extracted | 1.218 (code 0) | 1.327 (ff_cold, code 0) | missed |
| allcodes_droop stretch (gates nothing): largest \|droop to 20 MHz - code 35's\| | <= 0.3 dB | extracted | 1.10 dB (code 23) | 2.47 dB (ss_hot, code 23) | missed |
| allcodes_ripple stretch (gates nothing): flatness to 20 MHz on every code | <= 0.5 dB | extracted | 0.74 dB (code 23) | 2.98 dB (ss_hot, code 23) | missed |

The redraw against the cell before it (the CI run of 5861746, extracted): bw at 41 dB 48.6
against 44.3 MHz at tt and 32.3 against 30.3 MHz at ss_hot; bw_ratio 0.754 against 0.826 at
worst; power 29.6 against 34.1 mW at tt; supply rejection at 10 MHz 33.0 against 27.0 dB on
code 35 and 26.8 against 17.7 dB on code 0 at worst; the output's DC 10.7 against 79.4 mV at
worst; the overload baseline 175 against 179 mV 1 us after and 37 against 47 mV 5 us after at
worst; the least phase margin 56.3 against 57.1 degrees (ofc_pm, ff_cold).

Budgets of the repairs, from the same run (extracted) unless named:
- **Flatness** (`ripple_db`, the largest |gain(f) - gain(1 MHz)| from 1 to 20 MHz at codes 35
  and 0; budget 0.5 dB): 0.45 dB at tt, **0.51 dB at ss_cold and ss_hot, 0.60 dB at ff_cold
  and 0.55 dB at ff_hot**, missed (signoff/pending, ripple_20mhz). The slow corners' roll-off
  eased with the wider band; the fast corners now peak (1.55 dB at 41 dB at ff_cold;
  doc/failures.md, item 79, its cause not traced). On every code (the all-code bench):
  **0.74 dB at tt, 1.14 at ss_cold, 2.98 at ss_hot, 0.66 at ff_cold and ff_hot**, the
  largest on stage 1's 24 dB tap (codes 18 to 23) but at the fast corners (codes 30 and 31).
- **Across gain** (all-code bench, every code at every corner, doc/runs/allcodes.md and
  doc/plots/allcodes.png; budget: every code's band within 15% of code 35's and its droop to
  20 MHz within 0.3 dB of code 35's): the band runs from 0.777 (code 23) to 1.218 (code 0)
  times code 35's at tt, 0.803 to 1.303 at ss_cold, 0.621 to 1.158 at ss_hot, 0.926 to 1.327
  at ff_cold and 0.732 to 1.201 at ff_hot; code 23 droops 0.51 (ff_cold) to 2.47 dB (ss_hot)
  more than code 35 to 20 MHz; missed (signoff/pending, across_gain). A resize of ladder 1's
  sense paths tried in scratch runs brings the band within 15% at every corner but ff_cold
  (code 0 at 1.20) and leaves 0.27 to 0.70 dB of droop beyond code 35's; two shapings of the
  lower taps gave no better (doc/failures.md, items 84 and 85): not built.
- **In-band THD** (`make thdhf`, doc/runs/thd_inband.md, a record, extracted; code 35, the
  1 MHz bench's input, which gives 0.775 (ss_hot, 10 MHz) to 0.806 Vpp (ff_cold, 10 MHz) out
  at these tones): at 5 MHz -68.2 dB at tt and -46.9 dB at ss_hot, the
  least; at 10 MHz -59.1 dB at tt and -42.4 dB at ss_hot (-46.1 at ss_cold). The row's -40
  dB is stated at 1 MHz; at 10 MHz the slow hot corner keeps 2.4 dB of it. The bench's
  figures move by at most 0.03 dB with its time step halved at tt and ss_hot
  (doc/runs/step_thdhf.md).
- **THD with offset** (`thd_vos_db`, codes 30 and 35 with stage 1's input offset at +3 and -3
  sigma, 4.81 mV from the offset row's largest sigma, 1.604 mV at ss_hot; budget -40 dB):
  -44.6 dB (ss_cold, code 30) to -74.0 dB (ff_cold), -64.8 dB at tt, met; at 4.64 mV on
  the cell before its redraw it was -52.3 to -73.6 dB.
- **Supply rejection** (psrr bench, every corner; plan 40 dB input-referred to 10 MHz): 33.0
  (ss_hot) to 38.8 dB (ff_cold) at 10 MHz on code 35 and 26.8 (ss_hot) to 42.6 dB (ff_cold) on
  code 0, the least from 10 kHz to 10 MHz on code 0 26.8 (ss_hot) to 35.8 dB (tt), missed
  (signoff/pending, psrr_budget). By path at 10 MHz (`make psrrpaths`, doc/runs/psrr_paths.md, the redrawn cell): on
  code 35 stage 1's zv_ccii current sources and references give 100 to 129% of vdd to vout;
  on code 0 the z mirrors, zv_cfol and zv_tia, partly cancelled by the current sources and
  ladder 1's switches (doc/failures.md, item 78). A third attempt, a vdd shield on zv_ccii's
  vbp line and MPC3 in a well of its own, tried in scratch runs on the extracted netlist,
  reaches 36.9 dB on code 35 at ss_hot and 26.9 to 36.8 dB on code 0 (item 82): not built.
- **Output DC** (`vout_dc_max_mv`, the largest |vout - vcm| over the 36 codes; budget 20 mV):
  1.2 (ss_cold) to 10.7 mV (ff_hot), 3.3 mV at tt, met. Stage 2's X-port current at code 0 is -0.31 to -2.35 uA over the corners (-3.3 to
  -15.7 uA before the redraw), its largest term now the N z-mirror's copy error (`make
  outputdc`, doc/runs/output_dc.md).
- **Overload** (overload bench: five cycles of 1 MHz at 5 and 28 times full scale, fs low;
  budget 4 mV 5 us after): 88 to 175 mV 1 us after, 27 to 37 mV 5 us after, within 4 mV
  after 9.4 to 13.1 us; W1's two clip levels about vcm now differ in size by at most 41 mV
  (39 to 101 mV before), -0.86/+0.86 V (ss_cold) to -1.42/+1.40 V (ff_hot), missed (signoff/pending, overload_recovery: the
  high-pass keeps the last clipped half cycle whatever the clip).
- **Power** 29.6 mW at tt against the plan's 25 mW (signoff/pending, power_budget);
  15.9 mW at ss_cold, 29.2 at ss_hot, 31.8 at ff_cold and 59.3 mW at ff_hot, the most
  over codes 0, 7, .., 35 (code 0 at four corners) (`make powers`, doc/runs/power_corners.md, extracted cell; the row judges tt alone).
- **Power-off** (startup bench's vcm-first case): vcm driven at 2.5 V behind 10 ohm with vdd
  and vddd at 0 draws 40.7 mA at tt, 30.4 (ss_cold) to 54.8 mA (ff_hot), through the PMOS
  junctions of ladder 1's tap gates and the fast-settle switch to their n-wells on vdd (`make
  poweroff`, doc/runs/poweroff_paths.md); the datasheet's ratings and supply order ask that
  it be held to 1 mA.
- **Matched sources** (`make gradient`, doc/runs/gradient.md, on 1c29baf): XMPSC and XMNSC
  now in their references' arrays; 1% of current factor across the cell's width moves x - y
  by 0.013 mV at tt and 0.016 mV at ss_hot (0.76 and 0.99 mV before the redraw), 1% across
  its height 0.19 and 0.25 mV.
- **Device stress** (`make devstress`, doc/runs/stress_volts.md, ff_hot, 5.5 V): the switch cells'
  level-shifter latches and drivers reach 5.76 V across a gate on their edges, 224 of 697
  devices over the kit's 5.5 V rating by more than 1 mV in the function bench and 133 of 646
  in the sw bench; zv_cfol's ze inverter by up to 7 mV; in the start-up bench 9 devices by at
  most 3 mV. Missed (signoff/pending, device_stress): the cells need their internal swing
  under the supply, a change of their architecture not built.
- **W2's settling and X's excursions** (function bench; DR4 and DR6): with no tone, after
  the changes of codes 0 to 30 and 30 to 24, W2's mean moves by 0.028 to 0.093 mV from 1-2 us
  to about 2-3 us after fs falls, while it is still settling with Rb·Cc; X1 up to 242 to 341 mV and X2 up to 45 to
  126 mV in the 0.5 us after a load, spikes at the switch edges narrower than 1 ns (read on
  the solver's own points). With the time step halved every figure of the function bench (tt, ss_hot), the
  overload bench (tt, ss_cold, ff_hot) and the start-up bench (tt, ss_cold) stays within its
  resolution on the redrawn cell (`make stepcheck`, doc/runs/step_function.md,
  step_overload.md, step_startup.md), and so does the thd bench's at tt, ss_cold and ss_hot
  with its offset at 4.81 mV (doc/runs/step_thd.md, THD moves by at most 0.011 dB).
- **CI time** (doc/runs/ci_profile.md; `.ci/run` on clean clones of 6e1f99d): 16.9 min on 8
  cores and 51.2 min on two (7dc5b19, without the all-code bench and with ofc_pm on two
  loops: 14.0 and 69.8); the IP's bench runs take 78.4 core-minutes (the all-code bench 6.0 of them; overload, gain, thd and function 10.8 to 13.1 each), the drawn cell's ofc bench on its 22 loops 15.0 (3.7 min of wall time at its slowest corner), and `make offsetcorners` 8.1 more, about 1 min of wall time on 8 cores. Before the redraw (5861746) it took 23.0 min on 8
  cores and 62.4 on two; the redrawn cell's larger extraction took 33.6 min on 8 cores
  (9066f54) until every bench but the noise bench set ngspice's KLU solver and signoff/vga.toml
  listed the row benches longest first (doc/failures.md, item 77).

Records made on the cell before its redraw, not rerun on it (each names its commit):
- **Stress** (`make stress`, doc/runs/stress.md; 20 fF added from W1 to ib1): bw at 41 dB
  44.7 MHz at tt and 30.4 MHz at ss_hot (budget 20 MHz); before the bias repair it was 10.6
  and 9.4 MHz (the design review's own runs).
- **Corner crossings** (`make crossings`, doc/runs/crossings.md: slow and cold with passives
  low; fast and hot at 4.5 V with passives high; slow and hot at 5.5 V): every block works
  and every bw row is met (bw41 30.8 to 58.7 MHz, ratio 0.78 to 0.96); flatness misses at two
  of them (1.17 and 1.00 dB).
- **Mismatch** (`make mismatch`, doc/runs/mismatch_offset.md and mismatch_gain.md): offset
  sigma 1.53 to 1.57 mV over the five corners (30 samples each; 1.56 to 1.60 mV on the redrawn
  cell in the CI run); over 30 samples at tt the gain error is 0.093 to 0.204 dB and the step
  error 0.080 to 0.114 dB, every sample within the rows' limits.
- **Model over every code** (`make sweep`, doc/runs/model_sweep.md): within 1.1 to 1.8% of
  the transistors at 41 dB, but 30 to 37% under them at 6 dB at every corner
  (signoff/pending, model_low_codes; design review, DR24).

Notes on the figures:
- **The old 41 dB dip was a loop through the bias line**, not X's inductance: W1 reached the
  OFC's shared bias line through zv_cfol's sinks, and stage 1 multiplied zv_ccii's response
  to that line by 64 (doc/failures.md, items 8 and 21). With own references and the filter the
  response of the cell before its redraw was flat to 0.06 dB up to 20 MHz at code 35, tt (CI
  run of 5861746); the redrawn cell peaks instead, 0.46 dB at tt and 1.55 dB at ff_cold at
  41 dB (doc/failures.md, item 79).
- **Noise** (CI run, extracted, a .noise estimate): 14.3 nV/rtHz at tt, 11.9 to 17.5 over the corners, including the 200 ohm source (1.8 nV/rtHz). The sense switches'
  share is estimated by hand (0.3 nV/rtHz), because the kit's fully-on NMOS gives wrong noise.
- **The gain error is mostly systematic**; stage 2's taps lie in 48 units, within 0.082 dB of
  j dB (arithmetic on the unit counts).

![gain against frequency, codes 35 and 0](doc/plots/response.png)
![gain error on all 36 codes](doc/plots/gain_error.png)
![phase margin on every tap](doc/plots/pm_taps.png)
![the model on all 36 codes with the transistors' codes 0 and 35](doc/plots/model_response.png)
![the drawn OFC cell](doc/plots/ofc_layout.png)

The response, gain-error and phase-margin plots are drawn by doc/plots/plots.py from the CI
run's folders (extracted cell); the model's plot by doc/plots/model_response.py from `make
sweep`'s tt run; the layout plot by doc/plots/ofc_layout.py from build/layout/zv_ofc.gds
(309.7 x 274.1 um, 84,889 um2 of area as signoff reports it; 285.7 x 243.3 um before the
redraw).

Design failures met so far, with their causes and fixes, are in doc/failures.md. The design
review's findings are in doc/design_review.rst, each with the run that shows it. The wells'
and wires' estimates and their extracted values are in doc/wells.md.

## Using it

- `make sim BENCH=gain CORNER=ss_hot`: one bench at one corner while working.
- `make rtl`: compiles rtl/gain_ctrl.sv with Icarus into build/rtl.
- `make layout`: draws the OFC cell with Magic into build/layout (GDS and .mag are never
  committed) and redraws doc/plots/ofc_layout.png; `make extract` extracts it with `signoff
  extract` and merges its parallel fingers (layout/merge_fingers.py: one finger's w, m and
  mult the count) into the netlist the IP's
  runs simulate.
- `make stress`, `make crossings`, `make mismatch`, `make powers`: runs outside CI
  (runs/extra.toml), each recorded with its command and exit status in doc/runs/ by
  runs/record.sh.
- `make psrrpaths`: the supply rejection broken down by path, each block of each stage fed
  from its own vdd source (runs/psrr_paths.py, doc/runs/psrr_paths.md).
- `make allcodes`: the all-code bench (every code's AC response, also in CI) at the five
  corners, recorded per code in doc/runs/allcodes.md and allcodes.csv with the plot
  doc/plots/allcodes.png (runs/allcodes_record.py, which also takes a CI run's
  build/signoff/vga/spec/allcodes).
- `make outputdc`: the X-port current by branch at code 0, merged, per-finger and schematic
  (runs/xport_dc.py, doc/runs/output_dc.md).
- `make netcompare`: the finger-merged netlist against Magic's per-finger netlist, gain and bw
  benches at every corner (runs/netlist_compare.py, runs/fingers.toml,
  doc/runs/netlist_compare.md).
- `make fingercheck`: one device's drain current, drawn fingers apart against one instance
  with nf, with the summed w, and with one finger's w, m and mult (the merge's), both types at
  tt, ss and ff (runs/finger_check.py, doc/runs/finger_check.md).
- `make gradient`: x - y and W1 under a 1% gradient of current factor across the drawn cell
  (runs/gradient.py, doc/runs/gradient.md).
- `make devstress`: every g5v0d10v5 device's gate and junction voltages in the start-up,
  function and sw benches at ff_hot against the kit's ratings (runs/stress_volts.py,
  doc/runs/stress_volts.md).
- `make dnwcheck` (in `make test`): the drawn cell's deep n-wells all on vdd and no net that
  only capacitors touch (layout/dnw_check.py); `make dnwcut` records signoff's drc, lvs and
  pex passing, and the check failing, on the planted cut tie (doc/runs/dnw_tie_cut.md).
- `make offsetcorners` (in `make test`): the offset row's 30 samples at ss_cold, ss_hot,
  ff_cold and ff_hot, which signoff's run leaves out (signoff/pending, offset_sigma_corners).
- `make stepcheck [BENCH=function|overload|startup|thd] [BEFORE=DIR BEFORE_LABEL="..."]`: a transient
  bench's figures after a change, and after it with the time step halved
  (runs/halfstep/BENCH.patch on a copy), with those of a finished run before it when BEFORE
  names its spec/ folder; recorded in doc/runs/step_BENCH.md by runs/accuracy.py.
- `python3 runs/ci_profile.py OUT.md "TITLE" log:LABEL=CI_LOG LABEL=build/signoff/vga ...`:
  each bench's minutes at each corner, and each fault's rerun, from finished `signoff run`
  folders, with `.ci/run`'s closing wall-time line; doc/runs/ci_profile.md is its record.
- Tool output that is no report (Magic's, for one) goes to build/logs/, whose path a failing
  step prints.
- `make sweep`: the model's gain and bandwidth on all 36 codes at every corner, with its
  parameters from the same block runs (model/sweep.toml), recorded in doc/runs/model_sweep.md
  by model/sweep_record.py.
- `python3 doc/datasheet.py build/signoff/vga "RUN"` rewrites the datasheet's generated tables
  from a finished `signoff run signoff/vga.toml`; `python3 doc/plots/plots.py` redraws the
  plots from it (needs matplotlib).

Needs: ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), Icarus Verilog,
yosys (read_slang), OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (platform sky130hd),
Magic, netgen, KLayout (its Python module), Python 3 with numpy and pytest, the SKY130 kit
under $PDK_ROOT (sky130A), and `signoff`.

## Files

| path | what |
|---|---|
| ip/ccii.spice, tia.spice, cfol.spice, ofc.spice | the OFC: compensated CCII+, transimpedance stage, output follower, and their cell (drawn) |
| ip/bias.spice | constant-gm beta multiplier with start-up, one current per OFC |
| ip/sw.spice | transmission gate with its own level shifter (zv_sw, and zv_sw0 for the lowest taps) |
| ip/lad1.spice, lad2.spice | the two gain strings with Kelvin tap selection |
| ip/cc.spice, vga.spice | interstage coupling with fast settle; the IP |
| layout/*.tcl | Magic scripts of the OFC cell: zv_ccii_core, zv_ccii_bias, zv_tia, zv_cfol, and the top zv_ofc |
| layout/merge_fingers.py | merges each set of the extraction's parallel fingers into one instance (the finger's w, m and mult the count) for the IP's runs |
| rtl/gain_ctrl.sv | the gain logic (and rtl/gain_ctrl_cosim.sv, its d_cosim wrapper for benches) |
| model/ | the real-number model (zv_vga_model.sv), its bench (modelbench.py: block runs, fits, tones in Icarus) and its sweep |
| benches/logic/ | the gain logic's self-checking bench around the model and its reset test (run.sh, the bench `logic`) |
| flow/ | the gain logic through the stock OpenROAD flow on sky130hd (run.sh, the bench `flow`) |
| benches/*.sp | one plain ngspice deck a row group, the supply-rejection (psrr) and overload benches with their stretch rows, the cell's bench (ofc), and block decks (ccii, sw, bias, ctl) |
| benches/post/ | the project's measurements (zvmeas.py) and the benches' figure scripts (zvpost.py) |
| runs/ | the configurations and decks of the runs outside CI, their recorder and generators (psrr_paths.py, xport_dc.py, netlist_compare.py, finger_check.py, gradient.py, stress_volts.py, dnw_tie_cut.sh) and the tree state each record names (tree.py: the commit, a clean tree or each changed and untracked file), the CI profile's generator (ci_profile.py) and the time-step record's (stepcheck.sh, accuracy.py, halfstep/) |
| layout/dnw_check.py | the deep n-well check on the drawn cell (tests/planted/ holds its planted cut tie) |
| benches/post/offset_corners.py | the offset row's sigma at the four corners that signoff's run leaves out |
| tests/ | pytest: measurements on known-answer data (tests/cases), the finger merge, the logic in Icarus, the loop bench's netlist, the model's fits and the model in Icarus, the logic bench's and the flow's readers, the datasheet's tables; tests/faults: planted faults |
| signoff/ | vga.limits.toml and ofc.limits.toml (locked copies), vga.toml and ofc.toml (the project's configurations), pending |
| doc/ | datasheet.md (its tables by datasheet.py), port_note.md, failures.md, design_review.rst, wells.md, runs/ (recorded runs), plots/ |
