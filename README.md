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

This is a first cut. Every analog block is transistors on the schematic with estimated wire
loads. Nothing is drawn yet, and the model, the logic's bench and flow and the planted faults
are still to come (signoff/pending lists them).

```
            200R                       Cc 15 pF (MIM)
 mixer ---/\/\--- vin -> [OFC1 6..36 dB] --||--+--> [OFC2 0..5 dB] --> vout -> 2 pF || 10 k
                          | ladder 1 (6 taps)   Rb 200 k to vcm, fs switch | ladder 2 (6 taps)
 vcm (vdd/2) -------------+ own return line     +----------------------------+
 gain[5:0], load, clk, rst_n -> gain_ctrl (1.8 V) -> g1, g2 one tap a ladder, fs -> switches
 bias: constant-gm beta multiplier -> one current per OFC; z of both OFCs -> vdd

 OFC = zv_ccii (compensated class-AB CCII+) -> zv_tia (common gate into the gain node, MIM Cp)
       -> zv_cfol (class-AB output follower, currents mirrored to z)
```

## Results

`signoff` is the tool the project needs for sign-off (installed on this machine). Its last
line is its verdict, and only SIGNOFF PASS is signed off. This first cut ends SIGNOFF OPEN:
every failing item stands in signoff/pending.

Every figure below comes from the **schematic**: transistors with estimated wire loads, no
extracted layout yet, and no model yet. They were made by `signoff run signoff/vga.toml` in
the CI check of a clean clone, on 2026-12-24, on the design as committed. Power at the other
corners comes from `signoff sim signoff/vga.toml power --corner ...` on the same design, for the
record only: the row judges tt alone.

| row (locked) | limit | tt | worst corner | status |
|---|---|---|---|---|
| bw_41db: -3 dB bandwidth at 41 dB | >= 10 MHz | 69.4 MHz | 44.7 MHz (ss_hot) | met on the schematic; extracted pending |
| bw_ratio: bw at 41 dB / bw at 6 dB | >= 0.5 | 0.583 | 0.546 (ff_cold) | met on the schematic; extracted pending |
| hp_corner: interstage lower corner | <= 100 kHz | 53.9 kHz | 70.3 kHz (ff_cold) | met |
| gain_error: all 36 codes at 1 MHz | <= 1 dB | 0.142 dB | 0.201 dB (ss_hot) | met |
| step_error: 35 steps at 1 MHz | <= 0.3 dB | 0.086 dB | 0.087 dB (ff_hot) | met |
| thd: 0.8 Vpp out, 1 MHz, 41 dB | <= -40 dB | -72.8 dB | -63.5 dB (ss_hot) | met |
| offset_sigma: stage 1 at 36 dB, 30 samples | <= 2.5 mV | 1.89 mV | (tt only) | met |
| pm_stage1: least over the taps | >= 45 deg | 72.7 deg | 68.9 deg (ff_cold) | met on the schematic; extracted pending |
| pm_stage2: least over the taps | >= 45 deg | 55.9 deg | 50.8 deg (ff_hot) | met on the schematic; extracted pending |
| power: 5.0 V, typical | <= 35 mW | 31.7 mW | (tt only) | met |
| model_bw: model vs transistors | <= 10 % | - | - | **pending**: no model yet |
| function_tt: whole IP with the logic | <= 1 dB | 0.114 dB | (tt only) | met |
| function: the same at every corner | <= 1 dB | 0.114 dB | 0.172 dB (ss_hot) | met |
| startup: vdd at 90% to bias within 5% | <= 10 us | 0.76 us | 1.00 us (ss_cold) | met |
| logic_bench, logic_reset | 0 | - | - | **pending**: logic bench not built |
| logic_clock, logic_setup, logic_hold, logic_route | - | - | - | **pending**: flow not built |
| bw_41db_stretch (gates nothing) | >= 20 MHz | 69.4 MHz | 44.7 MHz (ss_hot) | met on the schematic |
| noise stretch (gates nothing), .noise estimate | <= 20 nV/rtHz | 17.3 | 21.7 (ss_hot) | missed at ss_hot |

The function bench runs the whole IP with the gain logic in d_cosim, loading codes 0, 30, 24,
35, 29, 6, 5 and 17.
- **Gain:** the largest error over the eight codes is 0.10 to 0.17 dB over the five corners.
- **W2 settling (DR4):** in the tone-free part, W2 is 0.03 to 0.09 mV from its final DC 1 us
  after fs falls.
- **X-node excursions (DR6):** in the 0.5 us after a load they reach 67 to 360 mV on X1 and
  81 to 197 mV on X2. These are short spikes at the switch edges.
- **Power at the other corners** (the sim run, for the record only): 17.2 mW at ss_cold,
  29.9 mW at ss_hot, 36.4 mW at ff_cold and 62.9 mW at ff_hot. It moves with the
  constant-gm bias current, which spreads about 3 to 1 over the corners.

![gain against frequency, codes 35 and 0](doc/plots/response.png)
![gain error on all 36 codes](doc/plots/gain_error.png)

The plots are from the same run, drawn by doc/plots/plots.py.

Notes on the figures:
- **The 41 dB response is not a single pole.** It peaks 0.3 dB near 5 MHz, dips about
  2.1 dB near 20 MHz (bw bench data at tt, from the same run), rises again near 50 MHz and
  then falls. The dip comes from the X port's
  inductive rise, multiplied by 64 in stage 1's feedback impedance. The row's -3 dB point is
  therefore near 69 MHz at tt. A dip 0.9 dB deeper at some corner would bring the figure
  down to about 20 MHz (doc/failures.md, item 8).
- **The 6 dB band is lifted by the X node's capacitance** (doc/failures.md, item 8). This is
  why bw_ratio has only 9% of margin at ff_cold.
- **The gain error is mostly systematic.** In the gain bench of the same run, every code lies
  between -0.20 and +0.14 dB of nominal over the five corners (doc/plots/gain_error.png).
  Part of the code-to-code ripple of up to 0.1 dB is stage 2's tap count. Its taps lie in 48
  units, so they fall within 0.082 dB of j dB; that 0.082 dB is arithmetic on the unit
  counts, not a simulation.
- **The noise figure includes** the 200 ohm source (1.8 nV/rtHz). The sense switches' share
  is estimated by hand (0.3 nV/rtHz), because the kit's fully-on NMOS gives wrong noise.

Design failures met so far, with their causes and fixes, are in doc/failures.md. The design
review's findings are in doc/review.md, each with the run that shows it.

## Using it

- `make`: builds the gain logic for ngspice's d_cosim and runs every bench at tt.
- `make test`: the project's own tests (pytest), then `signoff run signoff/vga.toml` whole.
  This is the test command CI runs (`.ci/run` installs what it uses, then runs it).
- `make sim BENCH=gain CORNER=ss_hot`: one bench at one corner while working.
- `make rtl`: compiles rtl/gain_ctrl.sv with Icarus into build/rtl.

Needs: ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), Icarus Verilog,
yosys (read_slang), Python 3 with numpy and pytest, the SKY130 kit under $PDK_ROOT (sky130A),
and `signoff`.

## Files

| path | what |
|---|---|
| ip/ccii.spice, tia.spice, cfol.spice, ofc.spice | the OFC: compensated CCII+, transimpedance stage, output follower, and their cell |
| ip/bias.spice | constant-gm beta multiplier with start-up, one current per OFC |
| ip/sw.spice | transmission gate with its own level shifter (zv_sw, and zv_sw0 for the lowest taps) |
| ip/lad1.spice, lad2.spice | the two gain strings with Kelvin tap selection |
| ip/cc.spice, vga.spice | interstage coupling with fast settle; the IP |
| rtl/gain_ctrl.sv | the gain logic (and rtl/gain_ctrl_cosim.sv, its d_cosim wrapper for benches) |
| benches/*.sp | one plain ngspice deck a row group, plus block decks (ccii, sw, bias, ctl) |
| benches/post/ | the project's measurements (zvmeas.py) and the benches' figure scripts (zvpost.py) |
| tests/ | pytest: measurements on known-answer data (tests/cases), the logic in Icarus, the loop bench's netlist |
| signoff/ | vga.limits.toml (locked copy), vga.toml (the project's configuration), pending |
| doc/ | failures.md, review.md |
