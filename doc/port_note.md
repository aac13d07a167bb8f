# Zarvia port note: supply, headroom, bias, compensation and switch sizing

What was chosen for SKY130 and why, each with the figure and the run behind it. Runs named:
**CI run**, `signoff run signoff/vga.toml` and `signoff/ofc.toml` in the CI check of a clean
clone (README, Results), with the OFC cell as its extracted layout in both stages and the
other blocks schematic; **records**, the runs outside CI recorded in doc/runs/ (`make stress`,
`crossings`, `mismatch`, `powers`, `sweep`); **model bench**, the bench `model` of the CI run.

## Supply and devices

- **One 4.5 to 5.5 V supply, g5v0d10v5 devices throughout the analog path.** The class-AB
  translinear follower stacks an NMOS and a PMOS gate-source drop and two saturation voltages
  between the rails, about 2.95 V at ss_cold before any signal (the product's specification,
  The product); the 1.8 V devices cannot hold it, and a 3.3 V supply would leave about 0.35 V
  for W1's swing at the slow, cold corner (arithmetic, not simulated).
- **Bodies on their own potentials.** With every body at its rail, the 5 V PMOS x device needs
  2.08 V of |Vgs| at 2.25 V of source-body bias against 1.48 V at none (doc/failures.md, item
  1), which closes the stack. Each signal device's body sits on a node that follows its source:
  isolated p-wells in deep n-well and own n-wells, one island per potential; the x devices'
  island is driven by a tenth-size replica of X, so X does not carry the well's capacitance
  (doc/wells.md; bw_ratio 0.754 to 0.864 in the CI run, against 0.27 to 0.28 with the wells
  on X, doc/failures.md item 23).
- **The gain logic and the level shifters' low side run on vddd, 1.62 to 1.98 V.** Each tap
  switch has its own 1.8 V to 5 V level shifter, which holds its state while vddd is absent
  (sw bench at the crossings, doc/runs/crossings.md: `hold_after_vddd_loss = 1`,
  `off_at_vddd0 = 1` at all three).

## Headroom

- **Output swing.** THD at 0.8 Vpp out, 1 MHz, 41 dB is -59.0 dB at its worst corner (ss_hot,
  4.5 V) and -78.9 dB at tt (CI run, thd bench). With stage 1's input offset at +3 and -3
  sigma (4.81 mV, three times the offset row's largest sigma, 1.604 mV at ss_hot) on codes 30
  and 35, THD is -44.6 dB
  at worst (ss_cold, code 30, offset downward) (CI run, thd bench, `thd_vos_db`); both extracted.
- **W1's DC at the high codes.** |W1 - vcm| is at most 0.060 V at codes 30 and 35 over the
  five corners (CI run, gain bench `w1_dc_v`); its mismatch sigma is 100 to 103 mV over the
  five corners (CI run, the offset row's 30 samples at each). Stage 1 carries an x - y correction port in the drawn cell
  (+-11 to +-18 mV at +-1 V, ccii bench at the crossings), tied to vcm: no servo or trim is
  built, because the figures above are met without one and a servo would throw W1 after
  coarse steps (doc/design_review.rst, DR17).

## Bias

- **A constant-gm beta multiplier, 25 uA to each OFC.** Its resistor is the string's own
  res_high_po, and gm·R stays at 1.04 at the three crossings (records: bias bench,
  doc/runs/crossings.md, schematic block), so each OFC's rx tracks the
  string's resistors and the band, which goes as 1/(R·C), holds over temperature. Start-up to
  within 5% of the final bias is 2.7 to 6.6 us (CI run, startup bench; row 10 us).
- **Each sub-block mirrors from its own diode**, and zv_ccii's mirror line is filtered (200 k,
  2.5 pF). One shared line let W1 reach zv_ccii's bias through zv_cfol's sinks, which cut a
  2.1 dB dip near 20 MHz at 41 dB (doc/failures.md, item 21). With 20 fF added from W1 to ib1
  the 41 dB band was still 44.7 MHz at tt and 30.4 MHz at ss_hot (records, doc/runs/stress.md,
  on the cell before its redraw; not rerun).
- **Power.** 29.6 mW at tt, 5.0 V, the most over the codes (CI run, power bench; the row is
  35 mW), 34.1 mW before the redraw, which turned off zv_cfol's z replicas and mirrors (ze on
  vss) in both stages. The plan aimed at 25 mW and missed it (signoff/pending, power_budget;
  doc/failures.md, item 27). The figure at each corner is in doc/runs/power_corners.md.

## Compensation

- **Cp, a 17.5 x 17.5 um MIM at the gain node (0.61 pF drawn).** It sets each loop's
  crossover, near 1/(2π·Cp·Zf): 18.9 to 34.1 MHz for stage 1 and 23.8 to 43.1 MHz for
  stage 2 at their least stable taps (CI run, loop bench). With 0.35 pF the margin was
  51 deg once the bias-line dip was gone (doc/failures.md, item 22); with 0.61 pF the least
  margins over every tap are 56.3 deg (stage 1) and 57.8 deg (stage 2) at their worst corner,
  ff_cold (CI run, loop bench; row 45 deg), and 56.3 deg for the cell on its least stable network
  (CI run of signoff/ofc.toml, `ofc_pm`). Phase margin on every tap: doc/plots/pm_taps.png.
- **The model's Cp and rx are effective values.** The model bench fits, for each stage and
  corner, the Cp and Lx that give that stage's -3 dB point and peaking on its own ladder at
  its top tap with its real load; they hold the wiring and the follower's own poles as well
  as the drawn MIM, so Cp reads 0.45 to 0.81 pF against the drawn 0.61 pF (model bench, CI
  run; the datasheet gives each corner's values).
- **Interstage coupling.** Cc is an 86.6 x 86.6 um MIM (15 pF) into 200 kohm of res_high_po:
  52.8 kHz at tt and 69.2 kHz at ff_cold (CI run, bw bench; row 100 kHz). fs closes a 4/8
  switch across Rb for 32 clocks after each stage-1 change. W2 is still settling after fs
  falls: with no tone, after the changes of codes 0 to 30 and 30 to 24, its mean moves by at
  most 0.093 mV between 1-2 us and about 2-3 us after fs falls (CI run, function bench
  `w2_settle_mv`). Read as one exponential of Rb·Cc (2.3 to 3.9 us, from the CI run's
  interstage corners of 40.4 to 69.2 kHz), that is the tail of a step of a fraction of a
  millivolt as fs falls, about 0.15 to 0.5 mV over the corners (by hand from these figures);
  the switch's charge as it opens is its likely source, which no run of the project
  separates, and no row bounds this settling.

## Switch sizing

- **Kelvin taps: the switch carries only the loop's error current.** Each tap's switch and
  sense resistor join the tap to X, not the string to W, so their resistance adds G·(rx + Rs)
  to the feedback impedance (the bandwidth) and not to the gain. The gain error is at most
  0.207 dB on all 36 codes and each step within 0.087 dB (CI run, gain bench).
- **Stage 1's 36 dB tap: a 400/880 um transmission gate, about 5.4 ohm** (5.4 to 7.4 ohm at
  the crossings, sw bench, doc/runs/crossings.md, schematic block). At G = 64 each ohm adds 64 ohm to Zf1, so
  this switch sets the 41 dB band: drawn at the 32 dB tap's size (20/40, about 110 ohm)
  bw_ratio falls to 0.27 to 0.38 over the five corners (the planted fault `sw36_small`, caught
  by bw_ratio in the CI run).
- **The 32 dB tap: 20/40 um (110 ohm at tt, the model bench's rs1_4 in the CI run); taps 3
  to 0: 10/20 um (216 to 293 ohm at the crossings, sw bench, schematic block) plus a
  res_high_po**
  chosen so that every tap sees nearly the same Zf, which keeps the band nearly flat across
  gain: bw_ratio 0.754 to 0.864 (CI run, extracted). Every tap of stage 2 has a 10/20 um
  switch and a res_high_po; its string is 48 units (9.6 kohm), a light load beside the
  10 kohm one.
- **Each switch turns on faster than it turns off** (overlap 1.5 to 4.1 ns at the crossings,
  sw bench, schematic block), so a change of tap never leaves X open, and all lines move on one clock edge,
  which holds with the clock stopped right after a load (CI run, logic bench, `failures = 0`).
