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
| vin | in | signal input; the source must return to the vcm pin itself (the benches drive vin from 200 ohm returned there). Its DC must equal vcm's, because stage 1 is DC-coupled and carries up to 64 times (ladder 1's top ratio) any difference into W1: THD is shown within the specification's -40 dB with 4.81 mV of difference on codes 30 and 35 at every corner (CI run, extracted, thd bench `thd_vos_db`, -44.6 dB at worst, ss_cold), and stage 1's own 3-sigma offset is that large, so the source's DC has none of that margin; no run covers a larger difference |
| vout | out | output (stage 2's W); rated load 2 pF in parallel with 10 kohm to vcm |
| vcm | in | common-mode reference, vdd/2 from outside (the benches: 10 ohm, 100 nF, the source returned at the pin). It carries ladder 1's signal current: the string returns through it, its 36 dB tap 25 ohm above it (ladder 1's schematic), so an impedance in vcm's feed that the source does not share adds to those 25 ohm. That lowers stage 1's gain at low frequencies, and with the 10 ohm feed it can put the lower corner above the specification's 100 kHz (by hand from the string's values; no run of the project measures this case) |
| g1_0n, g1_1 .. g1_5 | in, vddd levels | ladder-1 tap lines: 6, 12 .. 36 dB; g1_0n is active low |
| g2_0n, g2_1 .. g2_5 | in, vddd levels | ladder-2 tap lines: 0, 1 .. 5 dB; g2_0n is active low |
| fs | in, vddd levels | fast settle of the coupling, high for 32 clocks after a stage-1 change. fs settles the coupling for a quiet input. Change stage 1's code while the input is quiet, because under a signal Cc holds W1's value at the instant fs falls, and the output carries it as a step that decays with Rb·Cc (seen in the function bench's first form, with its tone on: doc/failures.md, item 9) |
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
| any pin while vdd or vddd is off | at most 0.3 V above that supply, or its current limited to 1 mA | vcm driven at 2.5 V behind 10 ohm with vdd and vddd at 0 draws 40.7 mA at tt and is pulled to 2.09 V, 30.4 mA (ss_cold) to 54.8 mA (ff_hot) over the corners (startup bench, vcm-first case, CI run, extracted): through the PMOS junctions of ladder 1's tap gates and of the fast-settle switch to their n-wells on vdd (make poweroff, doc/runs/poweroff_paths.md) |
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
| -3 dB bandwidth at 41 dB | >= 10 MHz (stretch 20) | 32.3 MHz (ss_hot) | 48.6 MHz | 67.7 MHz (ff_cold) | extracted |
| -3 dB bandwidth at 6 dB | | 37.4 MHz (ss_hot) | 59.2 MHz | 89.8 MHz (ff_cold) | extracted |
| bandwidth at 41 dB over bandwidth at 6 dB | >= 0.5 | 0.754 (ff_cold) | 0.821 | 0.864 (ss_hot) | extracted |
| lower -3 dB corner (interstage coupling) | <= 100 kHz | 40.6 kHz (ss_hot) | 52.8 kHz | 69.2 kHz (ff_cold) | extracted |
| gain error, all 36 codes, 1 MHz | <= 1 dB | 0.135 dB (ss_cold) | 0.144 dB | 0.207 dB (ss_hot) | extracted |
| step error, 35 steps, 1 MHz | <= 0.3 dB | 0.086 dB (ff_hot) | 0.087 dB | 0.087 dB (ff_cold) | extracted |
| THD, 0.8 Vpp out, 1 MHz, 41 dB | <= -40 dB | -84.2 dB (ff_cold) | -78.9 dB | -59.0 dB (ss_hot) | extracted |
| offset sigma, stage 1 at 36 dB, input-referred, 30 samples | <= 2.5 mV | 1.56 mV (ff_cold) | 1.58 mV | 1.60 mV (ss_hot) | extracted; tt in signoff's run, the other four corners by make offsetcorners |
| phase margin, stage 1, least over its taps | >= 45 deg | 56.3 deg (ff_cold) | 60.3 deg | 64.1 deg (ss_hot) | extracted |
| phase margin, stage 2, least over its taps | >= 45 deg | 57.8 deg (ff_cold) | 60.5 deg | 63.3 deg (ss_hot) | extracted |
| phase margin, the drawn cell, least over both stages on every tap of both ladders (22 loops) | >= 45 deg | 56.3 deg (ff_cold) | 60.3 deg | 63.3 deg (ss_hot) | extracted |
| supply power, 5.0 V | <= 35 mW | | 29.6 mW | | extracted |
| whole IP with the logic stepping codes, gain error | <= 1 dB | 0.104 dB (ss_cold) | 0.115 dB | 0.176 dB (ss_hot) | extracted |
| start-up, vdd at 90% to bias within 5% | <= 10 us | 2.7 us (ss_hot) | 4.4 us | 6.6 us (ss_cold) | extracted |
| input noise at 1 MHz, 41 dB (.noise estimate) | stretch <= 20 nV/rtHz | 11.9 (ff_cold) | 14.3 | 17.5 nV/rtHz (ss_hot) | extracted |
| model vs transistors, bandwidth at 41 dB (fitted at this code: agrees by construction, not counted as met) | <= 10 % | 0.16 % (ff_hot) | 0.17 % | 0.90 % (ss_hot) | model and extracted |

Other figures, from the same run unless named:

| quantity | least | typical | greatest | from |
|---|---|---|---|---|
| flatness 1 to 20 MHz at codes 35 and 0 (budget 0.5 dB) | 0.45 dB (tt) | 0.45 dB | **0.60 dB (ff_cold)**; 0.51 at ss_cold and ss_hot, 0.55 at ff_hot | extracted |
| peaking at 41 dB | 0.001 dB (ss_hot) | 0.46 dB | 1.55 dB (ff_cold) | extracted |
| flatness 1 to 20 MHz on every code (all-code bench; budget 0.5 dB) | 0.66 dB (ff_cold, code 30) | 0.74 dB (code 23) | **2.98 dB (ss_hot, code 23)**; 1.14 at ss_cold, 0.66 at ff_hot | extracted |
| least band over the 36 codes / code 35's (budget 0.85) | **0.621 (ss_hot, code 23)** | 0.777 (code 23) | 0.926 (ff_cold, code 23); 0.803 at ss_cold, 0.732 at ff_hot | extracted |
| greatest band over the 36 codes / code 35's (budget 1.15) | 1.158 (ss_hot, code 0) | 1.218 (code 0) | **1.327 (ff_cold, code 0)**; 1.303 at ss_cold, 1.201 at ff_hot | extracted |
| largest droop to 20 MHz beyond code 35's (budget 0.3 dB) | 0.51 dB (ff_cold, code 23) | 1.10 dB (code 23) | **2.47 dB (ss_hot, code 23)**; 1.18 at ss_cold, 1.135 at ff_hot | extracted |
| THD with stage 1's offset at +-3 sigma (4.81 mV), codes 30 and 35 (budget -40 dB) | -74.0 dB (ff_cold) | -64.8 dB | -44.6 dB (ss_cold) | extracted |
| THD at 5 MHz, code 35, the 1 MHz bench's input (0.78 to 0.80 Vpp out) | -71.4 dB (ff_cold) | -68.2 dB | -46.9 dB (ss_hot); -56.3 at ss_cold, -60.6 at ff_hot | extracted, record (make thdhf, doc/runs/thd_inband.md) |
| THD at 10 MHz, code 35, the same input (0.78 to 0.81 Vpp out) | -59.7 dB (ff_cold) | -59.1 dB | -42.4 dB (ss_hot); -46.1 at ss_cold, -53.3 at ff_hot | extracted, record (the same run) |
| supply rejection, input-referred, 10 MHz, code 35 (budget 40 dB) | 33.0 dB (ss_hot) | 36.2 dB | 38.8 dB (ff_cold) | extracted |
| supply rejection, input-referred, 10 MHz, code 0 (budget 40 dB) | 26.8 dB (ss_hot) | 36.6 dB | 42.6 dB (ff_cold) | extracted |
| supply rejection, least from 10 kHz to 10 MHz, code 0 | 26.8 dB (ss_hot, at 10 MHz) | 35.8 dB | 35.8 dB (tt) | extracted |
| output DC, largest \|vout - vcm\| over the 36 codes (budget 20 mV) | 1.2 mV (ss_cold) | 3.3 mV | 10.7 mV (ff_hot) | extracted |
| overload: baseline 1 us after the burst, worst case (budget 4 mV at 5 us) | 88 mV (ss_hot) | 138 mV | 175 mV (ff_hot) | extracted |
| overload: baseline 5 us after the burst, worst case | 27 mV (ff_cold) | 37 mV | 37 mV (tt) | extracted |
| overload: time to within 4 mV, slowest case | 9.4 us (ff_cold) | 11.7 us | 13.1 us (ss_hot) | extracted |
| W1's clip levels about vcm, overload bench | -0.86 / +0.86 V (ss_cold) | -1.14 / +1.14 V | -1.42 / +1.40 V (ff_hot) | extracted |
| vcm's current, vdd and vddd off, vcm at 2.5 V behind 10 ohm | 30.4 mA (ss_cold) | 40.7 mA | 54.8 mA (ff_hot) | extracted |
| output noise density at 1 MHz, 41 dB | 1.33 (ff_cold) | 1.60 | 1.95 uV/rtHz (ss_hot) | extracted |
| W2's drift from 1-2 us to about 2-3 us after fs falls, stage-1 changes of codes 0 to 30 and 30 to 24, no tone (its mean over each; W2 is still settling then) | 0.028 mV (ss_cold) | 0.053 mV | 0.093 mV (ff_hot) | extracted |
| X1 excursion in the 0.5 us after a load (the solver's own points) | 242 mV (ss_hot) | 291 mV | 341 mV (ff_cold) | extracted |
| X2 excursion in the 0.5 us after a load (the solver's own points) | 45 mV (ss_cold) | 80 mV | 126 mV (ff_hot) | extracted |
| W1's DC at codes 30 and 35, \|W1 - vcm\| | 0.011 V (ff_cold) | 0.050 V | 0.060 V (ff_hot) | extracted |
| W1's DC, mismatch sigma (30 samples) | 100.1 mV (ff_cold) | 100.9 mV | 102.7 mV (ss_hot) | extracted |
| gain error over 30 mismatch samples at tt, the worst code | 0.093 dB | 0.136 dB (no mismatch) | 0.204 dB | extracted, records of the cell before its redraw |
| step error over 30 mismatch samples at tt, the worst step | 0.080 dB | 0.086 dB (no mismatch) | 0.114 dB | extracted, records of the cell before its redraw |
| supply power at each corner, the most over codes 0, 7, .., 35 | 15.9 mW (ss_cold) | 29.6 mW | **59.3 mW (ff_hot)**; 29.2 at ss_hot, 31.8 at ff_cold | extracted, records |

Power at each corner: doc/runs/power_corners.md. The offset at each corner is in the
generated tables below (the CI run; doc/runs/mismatch_offset.md is the record of the cell
before its redraw); the gain and step errors over 30 samples at tt: doc/runs/mismatch_gain.md
(the cell before its redraw, not rerun).

## The model

model/zv_vga_model.sv is real-number SystemVerilog with the IP's own ports (vin, vcm, the
twelve tap lines, fs; vout). Each stage is

    G_k                 the tap's gain from the string's unit counts
    Zf(k)  = Rt·(1 - 1/G_k) + G_k·(rx + Rs_k)
    Zt(s)  = Zto / (1 + s/wo)
    H_k(s) = G_k / (1 + Zf(k)/Zt(s))      with rx = rx0 + s·Lx

which is second order in s, and the stages are joined by the interstage high-pass
1/(2π·Rb·Cc), whose node fs holds at vcm. At each corner the model bench takes Zto and wo
from the transimpedance stage, rx0 from the OFC's X port alone (the block deck reaches X
through 1 Gohm; the selected switch is in Rs_k, the model's rs1_5 at the top tap), Rb·Cc
from the coupling, and fits Cp and Lx of each stage to that OFC closed on its own ladder at
its top tap with its real load (its -3 dB point and its peaking), all from the drawn cell's
extraction; then it runs the model in Icarus and the transistors at 41 dB, and compares the
two bandwidths.

The model's parameters at each corner (CI run, model bench, which hands each corner's own to
the model; the defaults written in zv_vga_model.sv, which the logic bench uses, are the tt
figures of the cell before its redraw, CI run of 5861746: Cp1 / Cp2 0.719 / 0.640 pF, Lx1 /
Lx2 279 / 5366 nH, Zto1 / Zto2 14.9 / 15.7 Mohm). Cp and Lx are effective values fitted to each closed stage; lxx is X's own
inductance, Im(Zx)/ω at 20 MHz, for comparison; f3s and pk are each stage's -3 dB point and
peaking on the transistors, which the fit holds.

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Zto1 / Zto2 (Mohm) | 13.5 / 14.4 | 16.9 / 17.9 | 9.67 / 10.3 | 14.4 / 15.3 | 6.00 / 6.52 |
| fo1 / fo2, Zt's pole (kHz) | 12.9 / 12.9 | 9.41 / 9.48 | 15.9 / 15.9 | 13.6 / 13.6 | 31.2 / 30.8 |
| Cp1 / Cp2 (pF) | 0.685 / 0.558 | 0.744 / 0.591 | 0.811 / 0.694 | 0.593 / 0.451 | 0.639 / 0.512 |
| rx0 (ohm), both stages | 73.7 | 85.7 | 87.2 | 62.4 | 64.8 |
| Lx1 / Lx2 (nH) | 284 / 6320 | 338 / 7818 | 370 / 9253 | 222 / 4452 | 247 / 5390 |
| lxx, X's own (nH) | 106 | 142 | 151 | 76.3 | 86.6 |
| f3s1 / f3s2 (MHz) | 49.0 / 72.4 | 39.9 / 62.3 | 34.6 / 48.9 | 65.2 / 103 | 57.6 / 84.9 |
| pk1 / pk2 (dB) | 0.044 / 0.474 | 0.001 / 0.395 | 0.000 / 0.063 | 0.535 / 1.043 | 0.329 / 0.712 |
| Rt1 / Rt2 (ohm) | 1597 / 9583 | 1772 / 10632 | 1887 / 11323 | 1347 / 8082 | 1434 / 8602 |
| Rs1, taps 0..5 (ohm) | 2201, 1087, 562, 319, 110, 5.43 | 2389, 1178, 602, 333, 111, 5.48 | 2686, 1382, 764, 476, 181, 8.82 | 1831, 879, 436, 231, 72.9, 3.62 | 2051, 1026, 550, 331, 123, 6.02 |
| Rs2, taps 0..5 (ohm) | 5402, 3932, 2670, 1811, 1088, 631 | 5872, 4273, 2899, 1973, 1179, 678 | 6492, 4744, 3243, 2251, 1384, 847 | 4524, 3288, 2226, 1484, 880, 493 | 4993, 3642, 2482, 1687, 1027, 613 |
| f_hp = 1/(2π·Rb·Cc) (kHz) | 52.8 | 44.1 | 40.4 | 69.1 | 63.3 |
| bandwidth at 41 dB, model / transistors (MHz) | 48.53 / 48.62 | 39.55 / 39.73 | 32.01 / 32.30 | 68.10 / 67.75 | 58.17 / 58.07 |

Over every code (`make sweep`, doc/runs/model_sweep.md, on the cell before its redraw and
not rerun on it; the same block runs): the model's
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

![all 36 codes, tt and ss_hot](plots/allcodes.png)

Every code's gain less its 1 MHz value at tt and ss_hot, the OFC extracted: the all-code
bench of the CI run of 6e1f99d, drawn by runs/allcodes_record.py with its record
doc/runs/allcodes.md (every code's -3 dB point, droop to 10 and 20 MHz, phase at 10 MHz and
gain at 1 MHz at the five corners). Stage 1's 24 dB tap (codes 18 to 23) rolls off first,
its 6 dB tap (codes 0 to 5) last.

![supply rejection at codes 35 and 0, tt and ss_hot](plots/psrr.png)

Supply rejection, input-referred (signal gain over vdd to vout) and vdd to vout, at tt and at
the corner of the least rejection at 10 MHz (ss_hot), OFC extracted, other blocks schematic:
the psrr bench of the CI run, drawn by doc/plots/psrr.py. Under the plan's 40 dB on both
codes: 33.0 to 38.8 dB at 10 MHz on code 35 and 26.8 to 42.6 dB on code 0 over the corners;
the least from 10 kHz to 10 MHz on code 0 is 26.8 (ss_hot) to 35.8 dB (tt). At tt code 0's
rejection peaks near 9 MHz, where vdd to vout dips through a null of two paths of opposite
phase. Its break-down by path is doc/runs/psrr_paths.md.

![the drawn OFC cell](plots/ofc_layout.png)

The OFC cell as drawn (doc/plots/ofc_layout.py): 309.7 x 274.1 um, 84,889 um2 (its GDS's bounding box, read with KLayout; 285.7 x 243.3 um before the redraw).

## Not met

- **Flatness to 20 MHz**: 0.51 dB at ss_cold and ss_hot, 0.60 dB at ff_cold and 0.55 dB at
  ff_hot against the plan's 0.5 dB budget (0.45 dB at tt; no row of the specification) on
  codes 35 and 0; on every code 0.74 dB at tt, 1.14 at ss_cold, 2.98 at ss_hot, 0.66 at
  ff_cold and ff_hot (all-code bench). The redrawn cell peaks at the fast corners (1.55 dB at
  41 dB at ff_cold), its cause not traced (doc/failures.md, item 79).
- **The band across gain**: every code's band within 15% of code 35's and its droop to 20
  MHz within 0.3 dB of code 35's (the plan's reading of "nearly flat across gain") holds at
  no corner: the band runs from 0.62 (ss_hot) to 1.33 (ff_cold) times code 35's, least on
  code 23 and greatest on code 0, and code 23 droops up to 2.47 dB (ss_hot) more than code
  35 (all-code bench, CI run; doc/runs/allcodes.md). Three attempts in scratch runs, none
  built (doc/failures.md, items 84 and 85).
- **Power** 29.6 mW at tt against the plan's 25 mW budget (the row's 35 mW is met); 15.9 mW at ss_cold, 29.2 at ss_hot,
  31.8 at ff_cold and 59.3 mW at ff_hot, where the constant-gm bias raises every current as
  mobility and R fall (make powers, doc/runs/power_corners.md; the row judges tt alone).
- **Stage 1's offset correction** is a port in the drawn cell, tied to vcm; neither a servo
  nor a trim is built (every row is met without one).
- **The model at 41 dB**: model_bw passes (0.16 to 0.90%), but the model's Cp and Lx are
  fitted to each stage at its top tap, the response that code 35 judges, so the figure agrees
  by construction and is not counted as met (design review, DR25).
- **The model away from 41 dB**: its band at 6 dB was 30 to 37% under the transistors' at
  every corner on the cell before its redraw (make sweep, not rerun; model_bw, which judges
  41 dB, is met).
- **Input noise** 11.9 to 17.5 nV/rtHz at 41 dB over the corners (14.3 at tt) against the
  plan's 10 nV/rtHz budget (CI run, extracted, a .noise estimate; the stretch row's 20 is met).
- **Bias start-up** 2.7 to 6.6 us over the corners (4.4 us at tt) against the plan's 2 us
  budget (CI run, extracted, startup bench; the row's 10 us is met).
- **Supply rejection** at 10 MHz, input-referred, 33.0 to 38.8 dB on code 35 and 26.8 to
  42.6 dB on code 0 over the corners against the plan's 40 dB (no row of the specification;
  stretch rows print it; psrr bench, CI run, extracted). By path (doc/runs/psrr_paths.md, the redrawn cell): on code 35 stage 1's zv_ccii
  current sources and their references; on code 0 the z mirrors of both stages, zv_cfol and
  zv_tia, partly cancelled by the current sources and ladder 1's switches (doc/failures.md,
  items 78 and 82).
- **Overload recovery**: after five cycles of 1 MHz at 5 times full scale (code 0) and 28
  times (code 35), fs low, the output's baseline is 88 to 175 mV off 1 us after the burst
  and 27 to 37 mV off 5 us after, and within 4 mV (1% of full scale) after 9.4 to 13.1 us
  (overload bench, CI run, extracted; stretch rows overload_1us, overload_5us). A chirp that
  saturates the IP spoils the next one. fs rises for 32 clocks on a load that changes stage
  1's code and on reset, which settle the coupling; a settle between chirps on request, with
  the code kept, is not built.
- **Gate voltages** of the switch cells' level shifters and drivers on their edges at ff_hot
  above the kit's 5.5 V rating for g5v0d10v5: up to 5.76 V, 224 of 697 devices over
  by more than 1 mV in the function bench and 133 of 646 in the sw bench; zv_cfol's ze
  inverter by up to 7 mV (make devstress on the redrawn cell, doc/runs/stress_volts.md).
- **vcm with vdd off**: 30.4 to 54.8 mA at 2.5 V behind 10 ohm; the ratings above hold it to
  1 mA.

## Every figure the benches printed

The tables below are generated from the CI run's folders by doc/datasheet.py; they list
each figure at the corners its bench ran.

<!-- generated by doc/datasheet.py: do not edit by hand -->

Figures from the CI run (clean clone of 6e1f99d on 8 cores, 2026-12-25). Each is what a bench printed; least and greatest are over
the corners it ran at, typical is tt.

**allcodes** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| bw41_mhz | 32.27 (ss_hot) | 48.57 | 67.71 (ff_cold) |
| droop20_c35_db | -0.5515 (ff_cold) | -0.3613 | 0.5184 (ss_hot) |
| band_ratio_min | 0.6212 (ss_hot) | 0.7772 | 0.9262 (ff_cold) |
| band_ratio_min_code | 23 (tt) | 23 | 23 (tt) |
| band_ratio_max | 1.158 (ss_hot) | 1.218 | 1.327 (ff_cold) |
| band_ratio_max_code | 0 (tt) | 0 | 0 (tt) |
| droop20_dev_max_db | 0.5081 (ff_cold) | 1.101 | 2.469 (ss_hot) |
| droop20_dev_db | 0.5081 (ff_cold) | 1.101 | 2.469 (ss_hot) |
| droop20_dev_code | 23 (tt) | 23 | 23 (tt) |
| ripple_max_db | 0.6564 (ff_cold) | 0.736 | 2.976 (ss_hot) |
| ripple_max_code | 23 (tt) | 23 | 31 (ff_hot) |
| bw_min_mhz | 20.05 (ss_hot) | 37.75 | 62.72 (ff_cold) |
| bw_min_code | 23 (tt) | 23 | 23 (tt) |

**bw** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| bw41_mhz | 32.27 (ss_hot) | 48.57 | 67.71 (ff_cold) |
| bw6_mhz | 37.35 (ss_hot) | 59.18 | 89.83 (ff_cold) |
| ratio | 0.7538 (ff_cold) | 0.8207 | 0.8639 (ss_hot) |
| fhp_khz | 40.55 (ss_hot) | 52.79 | 69.18 (ff_cold) |
| peak41_db | 0.001225 (ss_hot) | 0.4592 | 1.549 (ff_cold) |
| ripple35_db | 0.04922 (ss_cold) | 0.3599 | 0.5484 (ff_cold) |
| ripple0_db | 0.2172 (ss_hot) | 0.4523 | 0.5962 (ff_cold) |
| ripple_db | 0.4523 (tt) | 0.4523 | 0.5962 (ff_cold) |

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
| code00_gain_db | 5.829 (ss_hot) | 5.889 | 5.9 (ss_cold) |
| code30_gain_db | 35.88 (ss_hot) | 35.95 | 35.97 (ss_cold) |
| code24_gain_db | 29.88 (ss_hot) | 29.95 | 29.96 (ss_cold) |
| code35_gain_db | 40.87 (ss_hot) | 40.95 | 40.96 (ss_cold) |
| code29_gain_db | 34.87 (ss_hot) | 34.94 | 34.96 (ss_cold) |
| code06_gain_db | 11.84 (ss_hot) | 11.91 | 11.92 (ss_cold) |
| code05_gain_db | 10.82 (ss_hot) | 10.89 | 10.9 (ss_cold) |
| code17_gain_db | 22.85 (ss_hot) | 22.92 | 22.93 (ss_cold) |
| gain_err_db | 0.1041 (ss_cold) | 0.1149 | 0.1756 (ss_hot) |
| x1_exc_mv | 242 (ss_hot) | 290.6 | 340.8 (ff_cold) |
| x2_exc_mv | 45.27 (ss_cold) | 80.25 | 125.7 (ff_hot) |
| w2_settle_mv | 0.02765 (ss_cold) | 0.05295 | 0.09317 (ff_hot) |

**gain** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| err_db | 0.1353 (ss_cold) | 0.1445 | 0.2075 (ss_hot) |
| step_err_db | 0.08644 (ff_hot) | 0.0868 | 0.0869 (ff_cold) |
| worst_code | 1 (tt) | 1 | 1 (tt) |
| worst_step_code | 3 (ss_cold) | 9 | 15 (ff_cold) |
| err_vcm50_db | 0.1353 (ss_cold) | 0.1445 | 0.2074 (ss_hot) |
| step_err_vcm50_db | 0.0865 (ff_hot) | 0.0868 | 0.08683 (ff_cold) |
| w1_dc_v | 0.01078 (ff_cold) | 0.04991 | 0.06021 (ff_hot) |
| vout_dc_max_mv | 1.166 (ss_cold) | 3.322 | 10.74 (ff_hot) |
| vout_dc_worst_mv | 1.166 (ss_cold) | 3.322 | 10.74 (ff_hot) |
| vout_dc_code | 5 (ss_hot) | 30 | 30 (tt) |
| vout_dc_spread_mv | 0.2153 (ss_hot) | 0.6957 | 1.124 (ff_hot) |

**logic** (tt)

| figure | least | typical | greatest |
|---|---|---|---|
| failures | - | 0 | - |
| reset_x | - | 0 | - |

**loop** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| pm1_deg | 56.34 (ff_cold) | 60.25 | 64.1 (ss_hot) |
| pm1_code | 30 (tt) | 30 | 30 (tt) |
| fc1_mhz | 18.89 (ss_hot) | 25.62 | 34.11 (ff_cold) |
| fc1_max_mhz | 22.69 (ss_hot) | 30.87 | 41.26 (ff_cold) |
| pm2_deg | 57.83 (ff_cold) | 60.49 | 63.27 (ss_hot) |
| pm2_code | 34 (ss_hot) | 35 | 35 (tt) |
| fc2_mhz | 23.78 (ss_hot) | 32.29 | 43.14 (ff_cold) |
| fc2_max_mhz | 23.78 (ss_hot) | 32.29 | 43.14 (ff_cold) |

**model** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| bw41_err_pct | 0.1617 (ff_hot) | 0.1728 | 0.8973 (ss_hot) |
| bw41_model_mhz | 32.01 (ss_hot) | 48.53 | 68.1 (ff_cold) |
| bw41_tr_mhz | 32.3 (ss_hot) | 48.62 | 67.75 (ff_cold) |
| zto1_kohm | 5998 (ff_hot) | 1.35e+04 | 1.69e+04 (ss_cold) |
| fo1_khz | 9.41 (ss_cold) | 12.91 | 31.21 (ff_hot) |
| cp1_pf | 0.5934 (ff_cold) | 0.6852 | 0.8112 (ss_hot) |
| rx01_ohm | 62.44 (ff_cold) | 73.7 | 87.23 (ss_hot) |
| lx1_nh | 221.9 (ff_cold) | 283.7 | 369.8 (ss_hot) |
| lxx1_nh | 76.27 (ff_cold) | 105.8 | 151.1 (ss_hot) |
| f3s1_mhz | 34.56 (ss_hot) | 49.04 | 65.22 (ff_cold) |
| pk1_db | 0 (ss_hot) | 0.04447 | 0.5348 (ff_cold) |
| q1 | 0.6748 (ss_hot) | 0.7756 | 0.8806 (ff_cold) |
| rt1_ohm | 1347 (ff_cold) | 1597 | 1887 (ss_hot) |
| rs1_0_ohm | 1831 (ff_cold) | 2201 | 2686 (ss_hot) |
| rs1_1_ohm | 879.2 (ff_cold) | 1087 | 1382 (ss_hot) |
| rs1_2_ohm | 435.6 (ff_cold) | 562.3 | 763.7 (ss_hot) |
| rs1_3_ohm | 230.7 (ff_cold) | 319.1 | 475.9 (ss_hot) |
| rs1_4_ohm | 72.94 (ff_cold) | 110.4 | 181.3 (ss_hot) |
| rs1_5_ohm | 3.625 (ff_cold) | 5.43 | 8.817 (ss_hot) |
| zto2_kohm | 6515 (ff_hot) | 1.44e+04 | 1.792e+04 (ss_cold) |
| fo2_khz | 9.48 (ss_cold) | 12.93 | 30.8 (ff_hot) |
| cp2_pf | 0.4512 (ff_cold) | 0.5577 | 0.6944 (ss_hot) |
| rx02_ohm | 62.44 (ff_cold) | 73.7 | 87.23 (ss_hot) |
| lx2_nh | 4452 (ff_cold) | 6320 | 9253 (ss_hot) |
| lxx2_nh | 76.27 (ff_cold) | 105.8 | 151.1 (ss_hot) |
| f3s2_mhz | 48.89 (ss_hot) | 72.39 | 103.1 (ff_cold) |
| pk2_db | 0.06312 (ss_hot) | 0.474 | 1.043 (ff_cold) |
| q2 | 0.7359 (ss_hot) | 0.8242 | 0.9258 (ff_cold) |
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
| vn_nv | 11.9 (ff_cold) | 14.29 | 17.54 (ss_hot) |
| out_nv | 1329 (ff_cold) | 1596 | 1946 (ss_hot) |

**offset**, 30 mismatch samples at tt

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | -37.12 | 100.9 | -324.1 | 184.4 |
| vos_mv | -0.58 | 1.577 | -5.064 | 2.881 |

**offset**, 30 mismatch samples at ss_cold

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | -28.27 | 102.4 | -319.4 | 194.4 |
| vos_mv | -0.4418 | 1.6 | -4.99 | 3.038 |

**offset**, 30 mismatch samples at ss_hot

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | 34.9 | 102.7 | -262.6 | 252.2 |
| vos_mv | 0.5453 | 1.604 | -4.103 | 3.941 |

**offset**, 30 mismatch samples at ff_cold

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | 1.656 | 100.1 | -279.2 | 225.9 |
| vos_mv | 0.02588 | 1.564 | -4.362 | 3.53 |

**offset**, 30 mismatch samples at ff_hot

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| w1_dc_mv | -47.71 | 101.2 | -336.7 | 173.3 |
| vos_mv | -0.7454 | 1.582 | -5.261 | 2.708 |

**overload** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| c0p_w1_max_v | 0.8601 (ss_cold) | 1.14 | 1.394 (ff_hot) |
| c0p_w1_min_v | -1.41 (ff_hot) | -1.143 | -0.8553 (ss_cold) |
| c0p_w1_mean_mv | -6.799 (ss_hot) | 2.349 | 7.5 (ff_hot) |
| c0p_pre_mv | 1.165 (ss_cold) | 3.321 | 10.74 (ff_hot) |
| c0p_base1us_mv | 28 (ss_cold) | 44.9 | 62.84 (ff_hot) |
| c0p_base5us_mv | 9.014 (ss_cold) | 11.82 | 12.99 (ss_hot) |
| c0p_recovered | 1 (tt) | 1 | 1 (tt) |
| c0p_recover_us | 7.317 (ff_cold) | 8.266 | 9.588 (ss_hot) |
| c0m_w1_max_v | 0.8609 (ss_cold) | 1.14 | 1.395 (ff_hot) |
| c0m_w1_min_v | -1.409 (ff_hot) | -1.142 | -0.8548 (ss_cold) |
| c0m_w1_mean_mv | -6.878 (ss_hot) | 2.585 | 7.736 (ff_hot) |
| c0m_pre_mv | 1.165 (ss_cold) | 3.321 | 10.74 (ff_hot) |
| c0m_base1us_mv | -65.26 (ff_cold) | -43.65 | -20.73 (ss_hot) |
| c0m_base5us_mv | -12.07 (ff_hot) | -11.71 | -7.856 (ss_hot) |
| c0m_recovered | 1 (tt) | 1 | 1 (tt) |
| c0m_recover_us | 7.434 (ff_cold) | 8.255 | 8.383 (ss_cold) |
| c35p_w1_max_v | 0.8468 (ss_cold) | 1.125 | 1.385 (ff_hot) |
| c35p_w1_min_v | -1.416 (ff_hot) | -1.124 | -0.8325 (ss_cold) |
| c35p_w1_mean_mv | -16.03 (ff_hot) | -3.372 | 5.678 (ff_cold) |
| c35p_pre_mv | 0.6463 (ss_cold) | 2.629 | 9.62 (ff_hot) |
| c35p_base1us_mv | 12.04 (ss_cold) | 43.78 | 118.8 (ff_cold) |
| c35p_base5us_mv | 3.738 (ss_cold) | 11.38 | 31.29 (ss_hot) |
| c35p_recovered | 1 (tt) | 1 | 1 (tt) |
| c35p_recover_us | 4.76 (ss_cold) | 8.151 | 13.11 (ss_hot) |
| c35m_w1_max_v | 0.848 (ss_cold) | 1.126 | 1.387 (ff_hot) |
| c35m_w1_min_v | -1.415 (ff_hot) | -1.123 | -0.8316 (ss_cold) |
| c35m_w1_mean_mv | -15.14 (ff_hot) | -2.527 | 6.727 (ff_cold) |
| c35m_pre_mv | 0.6463 (ss_cold) | 2.629 | 9.62 (ff_hot) |
| c35m_base1us_mv | -175.2 (ff_hot) | -137.7 | -28.11 (ss_hot) |
| c35m_base5us_mv | -36.62 (tt) | -36.62 | -10.12 (ss_hot) |
| c35m_recovered | 1 (tt) | 1 | 1 (tt) |
| c35m_recover_us | 8.696 (ss_hot) | 11.71 | 12.68 (ss_cold) |
| base1us_max_mv | 87.92 (ss_hot) | 137.7 | 175.2 (ff_hot) |
| base1us_code | 35 (tt) | 35 | 35 (tt) |
| base1us_sign | -1 (tt) | -1 | 1 (ss_hot) |
| base5us_max_mv | 26.65 (ff_cold) | 36.62 | 36.62 (tt) |
| base5us_code | 35 (tt) | 35 | 35 (tt) |
| base5us_sign | -1 (tt) | -1 | 1 (ss_hot) |

**power** (tt)

| figure | least | typical | greatest |
|---|---|---|---|
| p_mw | - | 29.62 | - |
| p_code | - | 0 | - |
| pddd_uw | - | 0.000112 | - |

**psrr** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| vdd_vout_c35_100k_db | -17.14 (ss_cold) | -15.21 | -8.812 (ff_cold) |
| psrr_c35_100k_db | 48.09 (ff_cold) | 55.11 | 57.34 (ss_cold) |
| vdd_vout_c35_1m_db | -9.237 (ss_cold) | -8.496 | -5.861 (ss_hot) |
| psrr_c35_1m_db | 46.76 (ss_hot) | 49.45 | 50.21 (ss_cold) |
| vdd_vout_c35_10m_db | 2.238 (ff_cold) | 4.77 | 7.74 (ss_hot) |
| psrr_c35_10m_db | 33.01 (ss_hot) | 36.24 | 38.83 (ff_cold) |
| gain_c35_10m_db | 40.75 (ss_hot) | 41.01 | 41.07 (ff_cold) |
| psrr_c35_min_db | 33.01 (ss_hot) | 36.24 | 38.83 (ff_cold) |
| psrr_c35_min_mhz | 10 (tt) | 10 | 10 (tt) |
| vdd_vout_c0_100k_db | -45.74 (ss_cold) | -43.26 | -37.91 (ff_cold) |
| psrr_c0_100k_db | 42.13 (ff_cold) | 48.11 | 50.88 (ss_cold) |
| vdd_vout_c0_1m_db | -39.34 (ss_cold) | -37.25 | -33.67 (ss_hot) |
| psrr_c0_1m_db | 39.51 (ss_hot) | 43.15 | 45.24 (ss_cold) |
| vdd_vout_c0_10m_db | -36.61 (ff_cold) | -30.61 | -21.03 (ss_hot) |
| psrr_c0_10m_db | 26.79 (ss_hot) | 36.56 | 42.61 (ff_cold) |
| gain_c0_10m_db | 5.755 (ss_hot) | 5.955 | 5.999 (ff_cold) |
| psrr_c0_min_db | 26.79 (ss_hot) | 35.75 | 35.75 (tt) |
| psrr_c0_min_mhz | 0.01 (ff_cold) | 4.217 | 10 (ss_cold) |
| psrr_min_db | 26.79 (ss_hot) | 35.75 | 35.75 (tt) |

**startup** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| gn3 | 1.08e-07 (ss_cold) | 2.27e-07 | 4.17e-07 (ff_hot) |
| gp3 | 3 (ff_hot) | 3 | 3 (ss_cold) |
| t_us | 2.659 (ss_hot) | 4.379 | 6.634 (ss_cold) |
| tap_err | 0 (tt) | 0 | 0 (tt) |
| icm_off_ma | 30.39 (ss_cold) | 40.66 | 54.78 (ff_hot) |
| vcm_off_v | 1.893 (ss_hot) | 2.093 | 2.268 (ff_cold) |
| taps1_on_max | 1 (tt) | 1 | 1 (tt) |
| taps2_on_max | 1 (tt) | 1 | 1 (tt) |
| w1_end_v | 0.000437 (ss_cold) | 0.00236 | 0.009325 (ff_hot) |
| w2_end_v | 0.001165 (ss_cold) | 0.003321 | 0.01074 (ff_hot) |

**thd** (tt, ss_cold, ss_hot, ff_cold, ff_hot)

| figure | least | typical | greatest |
|---|---|---|---|
| thd_db | -84.16 (ff_cold) | -78.88 | -59.05 (ss_hot) |
| vout_pp_v | 0.7901 (ss_hot) | 0.7962 | 0.7972 (ss_cold) |
| thd_w1_db | -95.44 (ff_cold) | -89.91 | -76.7 (ss_cold) |
| thd_c30p_db | -76.15 (ff_cold) | -64.85 | -46.38 (ss_hot) |
| thd_c30m_db | -74.03 (ff_cold) | -65.31 | -44.57 (ss_cold) |
| thd_c35p_db | -78.68 (ff_cold) | -72.75 | -56.68 (ss_hot) |
| thd_c35m_db | -82.55 (ff_cold) | -76.02 | -59.08 (ss_hot) |
| thd_vos_db | -74.03 (ff_cold) | -64.85 | -44.57 (ss_cold) |

<!-- end of the generated tables -->
