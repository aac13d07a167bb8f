* zv_lad1: stage-1 gain ladder with Kelvin tap selection (the architecture, "The loop and the
* technique"; Blocks: lad1.spice).
*
* w     stage-1 output W1, top of the string
* x     the OFC's X port: reaches exactly one tap through its switch and sense resistor
* vcm   the string's own return line to the common-mode pin (design-review finding DR3)
* g0n   tap 0 (6 dB) select, active low: zv_sw0, on with vddd at 0 (DR5)
* g1..g5  taps 1..5 (12 ... 36 dB), active high
*
* String: 29 identical res_high_po units (5.73 x 2.24 um, 200 ohm) in series-parallel
* segments, Rt = 1600 ohm; tap k at Rt/G_k above vcm with G = 2, 4, 8, 16, 32, 64 (binary,
* 6.02 dB steps, which the architecture allows). Identical units: the ratio holds over
* corners, temperature and the head resistance.
* Sense paths: the gain is the string ratio alone; the switch and its series resistor carry
* only the X error current and add to the loop's feedback impedance
*   Zf(k) = Rt*(1 - 1/G_k) + G_k*(rx + Rs_k),
* with Rs_k chosen so that Zf(k) ~ 8.3 kohm on every tap (rx ~ 100 ohm at tt):
*   tap 5 (G 64): large switch, 5.3 ohm           tap 4 (G 32): 20/40 switch, 110 ohm
*   tap 3 (G 16): 10/20 switch 218 + 108 ohm      tap 2 (G 8):  218 + 546 ohm
*   tap 1 (G 4):  218 + 1460 ohm                  tap 0 (G 2):  218 + 3439 ohm
* (switch on-resistances at tt and vdd/2, from transistor runs of the gates alone).
* The switch sits on the tap side, so the sense resistors keep the off switches' junction
* capacitance off X.

.subckt zv_lad1 w x vcm g0n g1 g2 g3 g4 g5 vdd vss vddd
* estimated metal of the string's own vcm line (wide metal 3, about 0.1 ohm)
RMET  vcm  bot  0.1
* seg0: bottom -> t5, 25 ohm = 8 units in parallel
XR0a bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR0b bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR0c bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR0d bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR0e bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR0f bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR0g bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR0h bot t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* seg1: t5 -> t4, 25 ohm = 8 in parallel
XR1a t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1b t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1c t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1d t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1e t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1f t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1g t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR1h t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* seg2: t4 -> t3, 50 ohm = 4 in parallel
XR2a t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR2b t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR2c t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR2d t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* seg3: t3 -> t2, 100 ohm = 2 in parallel
XR3a t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR3b t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* seg4: t2 -> t1, 200 ohm = 1 unit
XR4a t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* seg5: t1 -> t0, 400 ohm = 2 in series
XR5a t1 5m1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR5b 5m1 t0 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* seg6: t0 -> w, 800 ohm = 4 in series
XR6a t0 6m1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR6b 6m1 6m2 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR6c 6m2 6m3 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XR6d 6m3 w vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* ---- sense paths ----
XS5   t5   x    g5   vdd vss vddd zv_sw  wn=400 wp=880
XS4   t4   x    g4   vdd vss vddd zv_sw  wn=20  wp=40
XS3   t3   s3   g3   vdd vss vddd zv_sw  wn=10  wp=20
XRS3  s3   x    vss  sky130_fd_pr__res_high_po w=5.73 l=0.62
XS2   t2   s2   g2   vdd vss vddd zv_sw  wn=10  wp=20
XRS2  s2   x    vss  sky130_fd_pr__res_high_po w=2.85 l=3.53
XS1   t1   s1   g1   vdd vss vddd zv_sw  wn=10  wp=20
XRS1  s1   x    vss  sky130_fd_pr__res_high_po w=1.41 l=5.13
XS0   t0   s0   g0n  vdd vss vddd zv_sw0 wn=10  wp=20
XRS0  s0   x    vss  sky130_fd_pr__res_high_po w=0.69 l=6.19
.ends zv_lad1
