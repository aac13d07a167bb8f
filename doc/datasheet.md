# Zarvia IF VGA datasheet

Zarvia is a digitally stepped IF variable-gain amplifier for the baseband of an automotive FMCW
radar receiver: 6 to 41 dB in 1 dB steps, band nearly flat across gain, on SKY130's
g5v0d10v5 devices with one 4.5 to 5.5 V supply, -40 to 125 C. Two operational floating
conveyor (OFC) current-feedback stages are cascaded: stage 1 steps 6 to 36 dB in 6 dB steps,
stage 2 steps 0 to 5 dB, and a MIM capacitor couples them with a corner below 100 kHz. Each
gain is the ratio of a res_high_po string whose taps reach the OFC's X port through a
transmission gate and a sense resistor that carry only the loop's error current. The OFC
cell is drawn; its extraction takes its place in both stages.

Where a figure comes from:
- **extracted**: the OFC cell as its C-only extraction in both stages (`make extract`), with
  the bias, switches, ladders and coupling schematic (with junction areas and estimated
  wire loads);
- **schematic**: all blocks schematic;
- **model**: the real-number SystemVerilog model (model/zv_vga_model.sv) with parameters
  from block runs at the same corner.

Runs named: **CI run**, `signoff run signoff/vga.toml` and `signoff run signoff/ofc.toml`,
the README's test command, in the CI check of a clean clone (the README's Results give its
date and commit); **records**, runs outside CI recorded in doc/runs/ by their generators.

## Block diagram

```
            200R                       Cc 15 pF (MIM)
 mixer ---/\/\--- vin -> [OFC1 6..36 dB] --||--+--> [OFC2 0..5 dB] --> vout -> 2 pF || 10 k
                          | ladder 1 (6 taps)   Rb 200 k to vcm, fs switch | ladder 2 (6 taps)
 vcm (vdd/2) -------------+ own return line     +----------------------------+
 gain[5:0], load, clk, rst_n -> gain_ctrl (1.8 V) -> g1, g2 one tap a ladder, fs -> switches
 bias: constant-gm beta multiplier -> 25 uA per OFC; z of both OFCs off (ze -> vss), z -> vdd

 OFC = zv_ccii (compensated class-AB CCII+, wells on a replica of X, x - y correction port)
       -> zv_tia (common gate into the gain node, MIM Cp 0.61 pF)
       -> zv_cfol (class-AB output follower, currents mirrored to z while ze is high)
```

## Pins

| pin | direction | what |
|---|---|---|
| vin | in | signal input, referred to vcm; the benches drive it from 200 ohm |
| vout | out | output (stage 2's W); rated load 2 pF in parallel with 10 kohm to vcm |
| vcm | in | common-mode reference, vdd/2 from outside (the benches: 10 ohm, 100 nF) |
| g1_0n, g1_1 .. g1_5 | in, vddd levels | ladder-1 tap lines: 6, 12 .. 36 dB; g1_0n is active low |
| g2_0n, g2_1 .. g2_5 | in, vddd levels | ladder-2 tap lines: 0, 1 .. 5 dB; g2_0n is active low |
| fs | in, vddd levels | fast settle of the coupling, high for 32 clocks after a stage-1 change |
| vdd, vss | supply | 4.5 to 5.5 V; ground |
| vddd | supply | 1.62 to 1.98 V, the tap lines' level; with vddd absent both ladders sit on tap 0 (6 dB) |

The gain logic (rtl/gain_ctrl.sv, sky130hd, vddd domain) takes clk (100 MHz), rst_n
(asynchronous assert, released on a clock edge), load and gain[5:0]: code 0 to 35 is 6 to
41 dB; a code above 35 is taken as 35 and raises clamp. It drives the twelve tap lines, one
tap a ladder in every state, all moving on one clock edge, and fs.

## Operating conditions

| quantity | least | typical | greatest |
|---|---|---|---|
| vdd | 4.5 V | 5.0 V | 5.5 V |
| vddd | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 125 C |
| process and passives | ss, res and cap high | tt | ff, res and cap low |
| source impedance | | 200 ohm | |
| load | | 2 pF in parallel with 10 kohm | |
| clk | | 100 MHz | |

The five corners are tt (5.0 V, 27 C), ss_cold and ss_hot (4.5 V, -40 and 125 C, passives
high), ff_cold and ff_hot (5.5 V, -40 and 125 C, passives low). Three crossings were run
outside CI on the blocks' shortest benches (doc/runs/crossings.md).

## Absolute maximum ratings

Beyond these the IP may be damaged; nothing here is simulated beyond its operating
conditions except the powered-off case named.

| quantity | rating | why |
|---|---|---|
| vdd to vss | 5.5 V | the g5v0d10v5 devices' gate rating (the kit's device details: VGS 0 to 5.5 V, VDS 0 to 11 V, VBS 0 to -5.5 V); the switch drivers swing their gates from rail to rail |
| vddd to vss | 1.98 V | the tap lines' level shifters are judged from 1.62 to 1.98 V |
| vin, vcm, vout | vss - 0.3 V to vdd + 0.3 V | each reaches a junction to vdd or to vss |
| g1_*, g2_*, fs | vss - 0.3 V to vddd + 0.3 V | the level shifters' inputs |
| any pin while vdd or vddd is off | at most 0.3 V above that supply, or its current limited to 1 mA | vcm driven at 2.5 V behind 10 ohm with vdd and vddd at 0 draws 40.7 mA at tt and is pulled to 2.09 V, 30.4 mA (ss_cold) to 54.8 mA (ff_hot) over the corners (startup bench, vcm-first case, CI run, extracted): through the tap-5 gate's n-well junctions and the OFC's isolated p-wells over deep n-wells tied to vdd |
| temperature | -40 to 125 C | the corners |

The gate and junction voltages that the benches reach at ff_hot (5.5 V) are recorded in
doc/runs/stress_volts.md.

**Supply order.** Raise vdd and vddd in either order (the start-up bench runs both orders
with ramps of 1 and 100 us, and every tap comes up in its reset state); apply vcm and the
input after vdd, or limit their current to 1 mA while vdd is off; release rst_n after vcm is
valid, so that the 32 clocks of fs after reset settle the coupling on the final vcm.

## Electrical characteristics

Least, typical (tt) and greatest over the five corners, CI run. "Limit" is the
specification's; a row judged at tt alone has one value.

| quantity | limit | least | typical | greatest | from |
|---|---|---|---|---|---|
| -3 dB bandwidth at 41 dB | >= 10 MHz (stretch 20) | 30.3 MHz (ss_hot) | 44.3 MHz | 61.5 MHz (ff_cold) | extracted |
| -3 dB bandwidth at 6 dB | | 33.0 MHz (ss_hot) | 50.2 MHz | 74.4 MHz (ff_cold) | extracted |
| bandwidth at 41 dB over bandwidth at 6 dB | >= 0.5 | 0.826 (ff_cold) | 0.883 | 0.918 (ss_hot) | extracted |
| lower -3 dB corner (interstage coupling) | <= 100 kHz | 40.6 kHz (ss_hot) | 52.9 kHz | 69.2 kHz (ff_cold) | extracted |
| gain error, all 36 codes, 1 MHz | <= 1 dB | 0.128 dB (ff_cold) | 0.136 dB | 0.184 dB (ss_hot) | extracted |
| step error, 35 steps, 1 MHz | <= 0.3 dB | 0.086 dB (ff_cold) | 0.086 dB | 0.087 dB (ff_hot) | extracted |
| THD, 0.8 Vpp out, 1 MHz, 41 dB | <= -40 dB | -82.9 dB (ff_cold) | -81.1 dB | -64.3 dB (ss_hot) | extracted |
| offset sigma, stage 1 at 36 dB, input-referred, 30 samples | <= 2.5 mV | 1.53 mV (ff_cold) | 1.55 mV | 1.57 mV (ss_hot) | extracted; tt in signoff's run, the other four corners by make offsetcorners |
| phase margin, stage 1, least over its taps | >= 45 deg | 57.3 deg (ff_cold) | 60.6 deg | 64.0 deg (ss_hot) | extracted |
| phase margin, stage 2, least over its taps | >= 45 deg | 59.1 deg (ff_hot) | 62.5 deg | 64.4 deg (ss_cold) | extracted |
| phase margin, the drawn cell on its least stable network | >= 45 deg | 57.1 deg (ff_cold) | 60.2 deg | 63.6 deg (ss_hot) | extracted |
| supply power, 5.0 V, code 35 | <= 35 mW | | 34.1 mW | | extracted |
| whole IP with the logic stepping codes, gain error | <= 1 dB | 0.102 dB (ss_cold) | 0.110 dB | 0.160 dB (ss_hot) | extracted |
| start-up, vdd at 90% to bias within 5% | <= 10 us | 2.7 us (ff_hot) | 4.1 us | 6.4 us (ss_cold) | extracted |
| input noise at 1 MHz, 41 dB (.noise estimate) | stretch <= 20 nV/rtHz | 11.9 (ff_cold) | 14.3 | 17.7 nV/rtHz (ss_hot) | extracted |
| model vs transistors, bandwidth at 41 dB | <= 10 % | 1.10 % (ff_hot) | 1.53 % | 1.77 % (ss_cold) | model and extracted |

Other figures, from the same run unless named:

| quantity | least | typical | greatest | from |
|---|---|---|---|---|
| flatness 1 to 20 MHz at codes 35 and 0 (budget 0.5 dB) | 0.23 dB (ff_cold) | 0.32 dB | **1.05 dB (ss_hot)**, 0.77 dB at ss_cold | extracted |
| THD with stage 1's offset at +-3 sigma (4.64 mV), codes 30 and 35 | -73.6 dB (ff_cold) | -68.6 dB | -52.3 dB (ss_hot) | extracted |
| output noise density at 1 MHz, 41 dB | 1.33 (ff_cold) | 1.60 | 1.96 uV/rtHz (ss_hot) | extracted |
| W2 from its final DC 1 us after fs falls | 0.027 mV (ss_cold) | 0.050 mV | 0.084 mV (ff_hot) | extracted |
| X1 excursion in the 0.5 us after a load (the solver's own points) | 235 mV (ss_hot) | 281 mV | 331 mV (ff_cold) | extracted |
| W1's DC at codes 30 and 35, |W1 - vcm| | 0.009 V (ss_cold) | 0.033 V | 0.097 V (ff_hot) | extracted |
| W1's DC, mismatch sigma (30 samples) | 97.6 mV (ff_cold) | 98.9 mV | 101 mV (ss_hot) | extracted, records |
| offset sigma at each corner (30 samples) | 1.53 mV (ff_cold) | 1.55 mV | 1.57 mV (ss_hot) | extracted, records |
| gain error over 30 mismatch samples at tt, the worst code | 0.093 dB | 0.136 dB (no mismatch) | 0.204 dB | extracted, records |
| step error over 30 mismatch samples at tt, the worst step | 0.080 dB | 0.086 dB (no mismatch) | 0.114 dB | extracted, records |
| supply power at each corner, code 35 | 18.4 mW (ss_cold) | 34.1 mW | **67.7 mW (ff_hot)** | extracted, records |

Power at each corner: doc/runs/power_corners.md. The offset at each corner:
doc/runs/mismatch_offset.md; the gain and step errors over 30 samples at tt:
doc/runs/mismatch_gain.md.

## The model

model/zv_vga_model.sv is real-number SystemVerilog with the IP's own ports (vin, vcm, the
twelve tap lines, fs; vout). Each stage is

    G_k                 the tap's gain from the string's unit counts
    Zf(k)  = Rt·(1 - 1/G_k) + G_k·(rx + Rs_k)
    Zt(s)  = Zto / (1 + s/wo)
    H_k(s) = G_k / (1 + Zf(k)/Zt(s))      with rx = rx0 + s·Lx

which is second order in s, and the stages are joined by the interstage high-pass
1/(2π·Rb·Cc), whose node fs holds at vcm. At each corner the model bench takes Zto and wo
from the transimpedance stage, rx0 from X's impedance through the selected switch, Rb·Cc
from the coupling, and fits Cp and Lx of each stage to that OFC closed on its own ladder at
its top tap with its real load (its -3 dB point and its peaking), all from the drawn cell's
extraction; then it runs the model in Icarus and the transistors at 41 dB, and compares the
two bandwidths.

The model's parameters at each corner (CI run, model bench; the model's defaults are the tt
column). Cp and Lx are effective values fitted to each closed stage; lxx is X's own
inductance, Im(Zx)/ω at 20 MHz, for comparison; f3s and pk are each stage's -3 dB point and
peaking on the transistors, which the fit holds.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Zto1 / Zto2 (Mohm) | 14.9 / 15.7 | 20.3 / 21.3 | 8.16 / 8.35 | 15.7 / 16.6 | 3.67 / 3.84 |
| fo1 / fo2, Zt's pole (kHz) | 12.3 / 12.3 | 8.25 / 8.25 | 19.8 / 20.4 | 13.2 / 13.1 | 52.5 / 53.0 |
| Cp1 / Cp2 (pF) | 0.719 / 0.640 | 0.801 / 0.727 | 0.823 / 0.750 | 0.637 / 0.546 | 0.668 / 0.583 |
| rx0 (ohm), both stages | 72.3 | 83.3 | 86.4 | 60.8 | 64.1 |
| Lx1 / Lx2 (nH) | 279 / 5366 | 327 / 6297 | 379 / 7878 | 207 / 3726 | 253 / 5059 |
| lxx, X's own (nH) | 111 | 137 | 154 | 80.5 | 93.6 |
| f3s1 / f3s2 (MHz) | 47.5 / 64.5 | 37.8 / 51.2 | 34.3 / 45.1 | 63.0 / 90.4 | 55.6 / 76.7 |
| pk1 / pk2 (dB) | 0.031 / 0.017 | 0.014 / 0.015 | 0.004 / 0.007 | 0.316 / 0.161 | 0.311 / 0.211 |
| Rt1 / Rt2 (ohm) | 1597 / 9583 | 1772 / 10632 | 1887 / 11323 | 1347 / 8082 | 1434 / 8602 |
| Rs1, taps 0..5 (ohm) | 2201, 1087, 562, 319, 110, 5.43 | 2389, 1178, 602, 333, 111, 5.48 | 2686, 1382, 764, 476, 181, 8.82 | 1831, 879, 436, 231, 72.9, 3.62 | 2051, 1026, 550, 331, 123, 6.02 |
| Rs2, taps 0..5 (ohm) | 5402, 3932, 2670, 1811, 1088, 631 | 5872, 4273, 2899, 1973, 1179, 678 | 6492, 4744, 3243, 2251, 1384, 847 | 4524, 3288, 2226, 1484, 880, 493 | 4993, 3642, 2482, 1687, 1027, 613 |
| f_hp = 1/(2π·Rb·Cc) (kHz) | 52.8 | 44.1 | 40.4 | 69.1 | 63.3 |
| bandwidth at 41 dB, model / transistors (MHz) | 43.65 / 44.32 | 33.19 / 33.79 | 29.80 / 30.32 | 60.78 / 61.53 | 53.51 / 54.11 |

Over every code (`make sweep`, doc/runs/model_sweep.md, the same block runs): the model's
gain error at 1 MHz is at most 0.143 to 0.176 dB over the corners, and its band runs 27.1 to
43.6 MHz at tt. At 6 dB the model's band is 30 to 37% under the transistors' (33.1 against
50.2 MHz at tt): the specification's form puts all of a stage's second-order term in G·Lx,
which the fit at the top tap makes large and which shrinks 32-fold toward tap 0 (design
review, DR24). At 1 MHz the model reads 0.07 to 0.13 dB above the transistors on every code
at tt (model against a scratch AC run of the IP on all 36 codes with the extracted cell, not
recorded).

## Gain logic

| figure | limit | value | from |
|---|---|---|---|
| failed checks of the logic bench around the model | 0 | 0 | CI run, logic bench (Icarus) |
| output bits unknown after reset, inputs unknown before it | 0 | 0 | CI run, logic bench (Icarus) |
| clock period | <= 10 ns | 10 ns | CI run, flow bench (OpenROAD, sky130hd) |
| worst setup slack, slow and fast corners, 5% derate | >= 0 | 4.55 ns (slow) | CI run, flow bench |
| worst hold slack, slow and fast corners, 5% derate | >= 0 | 0.104 ns (fast) | CI run, flow bench |
| routing violations (detailed-route DRC and antenna) | 0 | 0 | CI run, flow bench |

## Plots

![model on all 36 codes with the transistors' codes 0 and 35, tt](plots/model_response.png)

The model's response on every code at tt with the transistors' codes 35 and 0 over it
(`make sweep`, drawn by doc/plots/model_response.py).

![gain error on all 36 codes, five corners](plots/gain_error.png)
![phase margin of each loop on every tap, five corners](plots/pm_taps.png)
![response at codes 35 and 0, five corners](plots/response.png)

Gain error, phase margin and response from the CI run, extracted (doc/plots/plots.py).

![supply rejection at codes 35 and 0, tt and ss_hot](plots/psrr.png)

Supply rejection, input-referred (signal gain over vdd to vout) and vdd to vout, at tt and at
the corner of the least rejection at 10 MHz (ss_hot), OFC extracted, other blocks schematic:
`signoff sim signoff/vga.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on 083ca0e
plus the working tree, drawn by doc/plots/psrr.py; the CI run gives the same figures. Under the plan's 40 dB on both codes: 27.0
to 31.2 dB at 10 MHz on code 35 and 17.7 to 21.0 dB on code 0; 25.9 to 36.3 dB at 100 kHz on
code 0. On code 0 at ff_cold and ff_hot the least from 10 kHz to 10 MHz lies at 10 kHz (18.3
and 16.1 dB), where the signal gain is already about 16 dB down on the interstage high-pass
and vdd to vout only about 5 dB. Its break-down by path is doc/runs/psrr_paths.md.

![the drawn OFC cell](plots/ofc_layout.png)

The OFC cell as drawn (doc/plots/ofc_layout.py): 285.7 x 243.3 um, 69,511 um2.

## Not met

- **Flatness to 20 MHz** at the slow corners: 0.77 dB at ss_cold and 1.05 dB at ss_hot
  against the plan's 0.5 dB budget (no row of the specification). The band itself, 30 to
  34 MHz at 41 dB there, rolls off by 20 MHz; a wider band costs phase margin.
- **Power** 34.1 mW at tt against the plan's 25 mW budget (the row's 35 mW is met).
- **Stage 1's offset correction** is a port in the drawn cell, tied to vcm; neither a servo
  nor a trim is built (every row is met without one).
- **The model away from 41 dB**: its band at 6 dB is 30 to 37% under the transistors' at
  every corner (model_bw, which judges 41 dB, is met).
- **Power at the fast, hot corner**: 67.7 mW at ff_hot (38.5 mW at ff_cold) against 34.1 mW
  at tt; the row judges tt alone. The constant-gm bias raises every current as mobility and
  R fall.
- **Input noise** 11.9 to 17.7 nV/rtHz at 41 dB over the corners (14.3 at tt) against the
  plan's 10 nV/rtHz budget (CI run, extracted, a .noise estimate; the stretch row's 20 is met).
- **Bias start-up** 2.7 to 6.4 us over the corners (4.1 us at tt) against the plan's 2 us
  budget (CI run, extracted, startup bench; the row's 10 us is met).
- **Supply rejection** at 10 MHz, input-referred, 27.0 to 31.2 dB on code 35 and 17.7 to
  21.0 dB on code 0 over the corners against the plan's 40 dB, and 16.1 dB on code 0 at
  10 kHz at ff_hot (no row of the specification; stretch rows print it; psrr bench, CI run,
  extracted). By path (doc/runs/psrr_paths.md): on code 35 stage 1's zv_ccii current sources
  and their references, on code 0 the z mirrors of both stages and zv_tia.
- **Output DC**, vout - vcm on all 36 codes: -7.9 mV (ss_cold) to 79.4 mV (ff_hot), 18.1 mV
  at tt, the same on every code within 1.4 mV, against the plan's 20 mV (gain bench, CI run,
  extracted; stretch row output_dc). Mainly stage 2's X-port current from its P
  z-mirror (doc/runs/output_dc.md).
- **Overload recovery**: after five cycles of 1 MHz at 5 times full scale (code 0) and 28
  times (code 35), fs low, the output's baseline is 104 to 179 mV off 1 us after the burst
  and 28 to 47 mV off 5 us after, and within 4 mV (1% of full scale) after 9.5 to 13.9 us
  (overload bench, CI run, extracted; stretch rows overload_1us, overload_5us).
  A chirp that saturates the IP spoils the next one.
- **Gate voltages** of the switch cells' level shifters and drivers reach 5.76 V on their
  edges at ff_hot, above the kit's 5.5 V rating for g5v0d10v5 (doc/runs/stress_volts.md).

## Every figure the benches printed

The tables below are generated from the CI run's folders by doc/datasheet.py; they list
each figure at the corners its bench ran.

<!-- generated by doc/datasheet.py: do not edit by hand -->

Figures from the CI run (clean clone of 5861746 on 8 cores, 2026-12-25). Each is what a bench printed; least and greatest are over
the corners it ran at, typical is tt.

**bw** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| bw41_mhz | 30.29 (ss_hot) | 44.31 | 61.47 (ff_cold) |
| bw6_mhz | 33.01 (ss_hot) | 50.2 | 74.43 (ff_cold) |
| ratio | 0.8259 (ff_cold) | 0.8827 | 0.9177 (ss_hot) |
| fhp_khz | 40.63 (ss_hot) | 52.85 | 69.23 (ff_cold) |
| peak41_db | 0.01862 (ss_hot) | 0.05672 | 0.5381 (ff_hot) |
| ripple35_db | 0.05672 (tt) | 0.05672 | 0.9255 (ss_hot) |
| ripple0_db | 0.05066 (ff_hot) | 0.3174 | 1.048 (ss_hot) |
| ripple_db | 0.2312 (ff_cold) | 0.3174 | 1.048 (ss_hot) |

**flow** (tt)

| figure | least | typical | greatest |
|---|---|---|---|
| period_ns | - | 10 | - |
| setup_slack_ns | - | 4.55 | - |
| hold_slack_ns | - | 0.104 | - |
| route_violations | - | 0 | - |

**function** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| code00_gain_db | 5.855 (ss_hot) | 5.899 | 5.906 (ss_cold) |
| code30_gain_db | 35.9 (ss_hot) | 35.95 | 35.96 (ss_cold) |
| code24_gain_db | 29.9 (ss_hot) | 29.95 | 29.96 (ss_cold) |
| code35_gain_db | 40.88 (ss_hot) | 40.94 | 40.96 (ss_cold) |
| code29_gain_db | 34.88 (ss_hot) | 34.94 | 34.96 (ss_cold) |
| code06_gain_db | 11.87 (ss_hot) | 11.91 | 11.92 (ss_cold) |
| code05_gain_db | 10.84 (ss_hot) | 10.89 | 10.9 (ss_cold) |
| code17_gain_db | 22.86 (ss_hot) | 22.92 | 22.93 (ss_cold) |
| gain_err_db | 0.1017 (ss_cold) | 0.1101 | 0.1596 (ss_hot) |
| x1_exc_mv | 235.3 (ss_hot) | 281.3 | 331.1 (ff_cold) |
| x2_exc_mv | 65.19 (ss_cold) | 111 | 157.7 (ff_hot) |
| w2_settle_mv | 0.02652 (ss_cold) | 0.05039 | 0.0841 (ff_hot) |

**gain** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| err_db | 0.128 (ff_cold) | 0.1357 | 0.184 (ss_hot) |
| step_err_db | 0.086 (ff_cold) | 0.0861 | 0.0874 (ff_hot) |
| worst_code | 1 (tt) | 1 | 1 (tt) |
| worst_step_code | 3 (ss_cold) | 34 | 34 (tt) |
| err_vcm50_db | 0.128 (ff_cold) | 0.1357 | 0.1841 (ss_hot) |
| step_err_vcm50_db | 0.086 (tt) | 0.086 | 0.0874 (ff_hot) |
| w1_dc_v | 0.008851 (ss_cold) | 0.03275 | 0.09687 (ff_hot) |
| vout_dc_max_mv | 7.922 (ss_cold) | 18.07 | 79.4 (ff_hot) |
| vout_dc_worst_mv | -7.922 (ss_cold) | 18.07 | 79.4 (ff_hot) |
| vout_dc_code | 0 (ff_hot) | 5 | 5 (tt) |
| vout_dc_spread_mv | 0.0388 (tt) | 0.0388 | 1.378 (ff_hot) |

**logic** (tt)

| figure | least | typical | greatest |
|---|---|---|---|
| failures | - | 0 | - |
| reset_x | - | 0 | - |

**loop** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| pm1_deg | 57.29 (ff_cold) | 60.63 | 64 (ss_hot) |
| pm1_code | 30 (tt) | 30 | 35 (ss_hot) |
| fc1_mhz | 19.72 (ss_hot) | 26.86 | 35.58 (ff_cold) |
| fc1_max_mhz | 23.95 (ss_hot) | 32.76 | 43.64 (ff_cold) |
| pm2_deg | 59.14 (ff_hot) | 62.48 | 64.41 (ss_cold) |
| pm2_code | 33 (ss_cold) | 34 | 35 (ff_cold) |
| fc2_mhz | 24.72 (ss_hot) | 33.64 | 44.92 (ff_cold) |
| fc2_max_mhz | 24.73 (ss_hot) | 33.73 | 44.92 (ff_cold) |

**model** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| bw41_err_pct | 1.102 (ff_hot) | 1.525 | 1.774 (ss_cold) |
| bw41_model_mhz | 29.8 (ss_hot) | 43.65 | 60.78 (ff_cold) |
| bw41_tr_mhz | 30.32 (ss_hot) | 44.32 | 61.53 (ff_cold) |
| zto1_kohm | 3670 (ff_hot) | 1.493e+04 | 2.032e+04 (ss_cold) |
| fo1_khz | 8.252 (ss_cold) | 12.32 | 52.54 (ff_hot) |
| cp1_pf | 0.6373 (ff_cold) | 0.7189 | 0.8232 (ss_hot) |
| rx01_ohm | 60.82 (ff_cold) | 72.28 | 86.37 (ss_hot) |
| lx1_nh | 206.5 (ff_cold) | 279.4 | 379.2 (ss_hot) |
| lxx1_nh | 80.45 (ff_cold) | 111.3 | 154.4 (ss_hot) |
| f3s1_mhz | 34.33 (ss_hot) | 47.53 | 63.04 (ff_cold) |
| pk1_db | 0.004442 (ss_hot) | 0.03069 | 0.3163 (ff_cold) |
| q1 | 0.6831 (ss_hot) | 0.7619 | 0.8354 (ff_cold) |
| rt1_ohm | 1347 (ff_cold) | 1597 | 1887 (ss_hot) |
| rs1_0_ohm | 1831 (ff_cold) | 2201 | 2686 (ss_hot) |
| rs1_1_ohm | 879.2 (ff_cold) | 1087 | 1382 (ss_hot) |
| rs1_2_ohm | 435.6 (ff_cold) | 562.3 | 763.7 (ss_hot) |
| rs1_3_ohm | 230.7 (ff_cold) | 319.1 | 475.9 (ss_hot) |
| rs1_4_ohm | 72.94 (ff_cold) | 110.4 | 181.3 (ss_hot) |
| rs1_5_ohm | 3.625 (ff_cold) | 5.43 | 8.817 (ss_hot) |
| zto2_kohm | 3838 (ff_hot) | 1.572e+04 | 2.132e+04 (ss_cold) |
| fo2_khz | 8.253 (ss_cold) | 12.31 | 53.04 (ff_hot) |
| cp2_pf | 0.5464 (ff_cold) | 0.6403 | 0.7502 (ss_hot) |
| rx02_ohm | 60.82 (ff_cold) | 72.28 | 86.37 (ss_hot) |
| lx2_nh | 3726 (ff_cold) | 5366 | 7878 (ss_hot) |
| lxx2_nh | 80.46 (ff_cold) | 111.3 | 154.4 (ss_hot) |
| f3s2_mhz | 45.05 (ss_hot) | 64.51 | 90.4 (ff_cold) |
| pk2_db | 0.006798 (ss_hot) | 0.01702 | 0.2105 (ff_hot) |
| q2 | 0.6534 (ss_hot) | 0.7091 | 0.7904 (ff_hot) |
| rt2_ohm | 8082 (ff_cold) | 9583 | 1.132e+04 (ss_hot) |
| rs2_0_ohm | 4524 (ff_cold) | 5402 | 6492 (ss_hot) |
| rs2_1_ohm | 3288 (ff_cold) | 3932 | 4744 (ss_hot) |
| rs2_2_ohm | 2226 (ff_cold) | 2670 | 3243 (ss_hot) |
| rs2_3_ohm | 1484 (ff_cold) | 1811 | 2251 (ss_hot) |
| rs2_4_ohm | 880.1 (ff_cold) | 1088 | 1384 (ss_hot) |
| rs2_5_ohm | 492.8 (ff_cold) | 631.1 | 846.6 (ss_hot) |
| fhp_khz | 40.43 (ss_hot) | 52.78 | 69.14 (ff_cold) |

**noise** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| vn_nv | 11.93 (ff_cold) | 14.35 | 17.66 (ss_hot) |
| out_nv | 1332 (ff_cold) | 1602 | 1960 (ss_hot) |

**offset**, 30 mismatch samples at tt

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | 25.98 | 98.92 | -133.2 | 229.1 |
| vos_mv | 0.406 | 1.546 | -2.081 | 3.58 |

**offset**, 30 mismatch samples at ss_cold

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | -14.91 | 99.74 | -172.7 | 191.5 |
| vos_mv | -0.233 | 1.558 | -2.698 | 2.992 |

**offset**, 30 mismatch samples at ss_hot

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | 80.63 | 100.6 | -84.39 | 292.4 |
| vos_mv | 1.26 | 1.572 | -1.319 | 4.568 |

**offset**, 30 mismatch samples at ff_cold

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | 81.94 | 97.65 | -72.16 | 279.5 |
| vos_mv | 1.28 | 1.526 | -1.127 | 4.367 |

**offset**, 30 mismatch samples at ff_hot

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | 89.87 | 98.59 | -71.48 | 290.1 |
| vos_mv | 1.404 | 1.541 | -1.117 | 4.533 |

**overload** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| c0p_w1_max_v | 1.018 (ss_cold) | 1.297 | 1.545 (ff_hot) |
| c0p_w1_min_v | -1.434 (ff_hot) | -1.162 | -0.867 (ss_cold) |
| c0p_w1_mean_mv | 31.66 (ss_hot) | 49.18 | 75.88 (ff_hot) |
| c0p_pre_mv | -7.863 (ss_cold) | 18.03 | 79.4 (ff_hot) |
| c0p_base1us_mv | -1.256 (ss_cold) | 29.69 | 67.46 (ff_hot) |
| c0p_base5us_mv | -0.3585 (ss_cold) | 7.722 | 13.24 (ff_hot) |
| c0p_recovered | 1 (tt) | 1 | 1 (tt) |
| c0p_recover_us | 0.01989 (ss_cold) | 6.972 | 7.981 (ff_hot) |
| c0m_w1_max_v | 1.018 (ss_cold) | 1.299 | 1.546 (ff_hot) |
| c0m_w1_min_v | -1.433 (ff_hot) | -1.161 | -0.8664 (ss_cold) |
| c0m_w1_mean_mv | 31.65 (ss_hot) | 49.43 | 76.16 (ff_hot) |
| c0m_pre_mv | -7.863 (ss_cold) | 18.03 | 79.4 (ff_hot) |
| c0m_base1us_mv | -86.73 (ff_cold) | -63.88 | -36.62 (ss_hot) |
| c0m_base5us_mv | -20.94 (ss_cold) | -17.13 | -12.47 (ff_hot) |
| c0m_recovered | 1 (tt) | 1 | 1 (tt) |
| c0m_recover_us | 7.878 (ff_hot) | 9.405 | 10.98 (ss_cold) |
| c35p_w1_max_v | 1.013 (ss_cold) | 1.294 | 1.545 (ff_hot) |
| c35p_w1_min_v | -1.444 (ff_hot) | -1.145 | -0.847 (ss_cold) |
| c35p_w1_mean_mv | 48.37 (ss_hot) | 70.56 | 99.89 (ff_cold) |
| c35p_pre_mv | -7.916 (ss_cold) | 18.07 | 78.03 (ff_hot) |
| c35p_base1us_mv | -19.45 (ss_cold) | 60.35 | 179.2 (ff_hot) |
| c35p_base5us_mv | -6.566 (ss_cold) | 15.67 | 36.81 (ss_hot) |
| c35p_recovered | 1 (tt) | 1 | 1 (tt) |
| c35p_recover_us | 6.797 (ss_cold) | 9.115 | 13.75 (ss_hot) |
| c35m_w1_max_v | 1.015 (ss_cold) | 1.296 | 1.547 (ff_hot) |
| c35m_w1_min_v | -1.442 (ff_hot) | -1.144 | -0.846 (ss_cold) |
| c35m_w1_mean_mv | 48.39 (ss_hot) | 71.55 | 101.1 (ff_cold) |
| c35m_pre_mv | -7.916 (ss_cold) | 18.07 | 78.03 (ff_hot) |
| c35m_base1us_mv | -156.9 (ff_cold) | -135.2 | -20.77 (ss_hot) |
| c35m_base5us_mv | -47.3 (ss_cold) | -35.95 | -7.512 (ss_hot) |
| c35m_recovered | 1 (tt) | 1 | 1 (tt) |
| c35m_recover_us | 7.53 (ss_hot) | 11.65 | 13.94 (ss_cold) |
| base1us_max_mv | 103.7 (ss_hot) | 135.2 | 179.2 (ff_hot) |
| base1us_code | 35 (tt) | 35 | 35 (tt) |
| base1us_sign | -1 (tt) | -1 | 1 (ss_hot) |
| base5us_max_mv | 27.6 (ff_cold) | 35.95 | 47.3 (ss_cold) |
| base5us_code | 35 (tt) | 35 | 35 (tt) |
| base5us_sign | -1 (tt) | -1 | 1 (ss_hot) |

**power** (tt)

| figure | least | typical | greatest |
|---|---|---|---|
| p_mw | - | 34.1 | - |
| p_code | - | 35 | - |
| pddd_uw | - | 0.000112 | - |

**psrr** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| vdd_vout_c35_100k_db | -12.72 (ss_cold) | -10.5 | -6.359 (ff_cold) |
| psrr_c35_100k_db | 45.63 (ff_cold) | 50.39 | 52.91 (ss_cold) |
| vdd_vout_c35_1m_db | -6.607 (ss_cold) | -5.966 | -3.983 (ff_cold) |
| psrr_c35_1m_db | 44.94 (ff_cold) | 46.92 | 47.58 (ss_cold) |
| vdd_vout_c35_10m_db | 9.848 (ff_cold) | 11.89 | 13.67 (ss_hot) |
| psrr_c35_10m_db | 27.03 (ss_hot) | 29.1 | 31.22 (ff_cold) |
| gain_c35_10m_db | 40.71 (ss_hot) | 40.98 | 41.07 (ff_cold) |
| psrr_c35_min_db | 27.03 (ss_hot) | 29.1 | 31.22 (ff_cold) |
| psrr_c35_min_mhz | 10 (tt) | 10 | 10 (tt) |
| vdd_vout_c0_100k_db | -31.14 (ss_cold) | -27.1 | -21.51 (ff_hot) |
| psrr_c0_100k_db | 25.94 (ff_hot) | 31.95 | 36.29 (ss_cold) |
| vdd_vout_c0_1m_db | -28.71 (ss_cold) | -25.51 | -20.31 (ff_hot) |
| psrr_c0_1m_db | 26.19 (ff_hot) | 31.42 | 34.62 (ss_cold) |
| vdd_vout_c0_10m_db | -15.09 (ff_cold) | -13.68 | -12.16 (ss_hot) |
| psrr_c0_10m_db | 17.72 (ss_hot) | 19.51 | 21.04 (ff_cold) |
| gain_c0_10m_db | 5.559 (ss_hot) | 5.832 | 5.954 (ff_cold) |
| psrr_c0_min_db | 16.12 (ff_hot) | 19.51 | 19.51 (tt) |
| psrr_c0_min_mhz | 0.01 (ff_cold) | 10 | 10 (tt) |
| psrr_min_db | 16.12 (ff_hot) | 19.51 | 19.51 (tt) |

**startup** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| gn3 | 9.79e-08 (tt) | 9.79e-08 | 4.12e-07 (ff_hot) |
| gp3 | 3 (ff_hot) | 3 | 3 (tt) |
| t_us | 2.749 (ff_hot) | 4.064 | 6.399 (ss_cold) |
| tap_err | 0 (tt) | 0 | 0 (tt) |
| icm_off_ma | 30.41 (ss_cold) | 40.68 | 54.79 (ff_hot) |
| vcm_off_v | 1.892 (ss_hot) | 2.093 | 2.268 (ff_cold) |
| taps1_on_max | 1 (tt) | 1 | 1 (tt) |
| taps2_on_max | 1 (tt) | 1 | 1 (tt) |
| w1_end_v | 0.007681 (ss_cold) | 0.01779 | 0.07776 (ff_hot) |
| w2_end_v | 0.007877 (ss_cold) | 0.01803 | 0.0794 (ff_hot) |

**thd** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| thd_db | -82.86 (ff_cold) | -81.1 | -64.26 (ss_hot) |
| vout_pp_v | 0.7909 (ss_hot) | 0.796 | 0.7971 (ss_cold) |
| thd_w1_db | -101.6 (ff_cold) | -95.15 | -79.35 (ss_cold) |
| thd_c30p_db | -73.65 (ff_cold) | -68.59 | -54.19 (ss_hot) |
| thd_c30m_db | -76.97 (ff_cold) | -70.08 | -52.31 (ss_hot) |
| thd_c35p_db | -79.83 (ff_cold) | -76.62 | -66.2 (ss_hot) |
| thd_c35m_db | -86.23 (ff_cold) | -82.58 | -61.22 (ss_hot) |
| thd_vos_db | -73.65 (ff_cold) | -68.59 | -52.31 (ss_hot) |

<!-- end of the generated tables -->
