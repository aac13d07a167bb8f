* zv_lad1: stage-1 gain string with Kelvin tap selection
* w: W1, string top; x: OFC1's X; vcm: the string's own return; g0n: tap 0 (6 dB), active
* low, zv_sw0 (on with vddd at 0); g1..g5: taps 1..5 (12 ... 36 dB), active high

.subckt zv_lad1 w x vcm g0n g1 g2 g3 g4 g5 vdd vss vddd
* estimated metal of the string's own vcm line (wide metal 3, about 0.1 ohm)
RMET  vcm  bot  0.1
* 29 identical res_high_po units (5.73 x 2.24 um, 200 ohm), Rt = 1600 ohm: identical units
* hold the ratio over corners, temperature and contact heads. Tap k at Rt/G_k above vcm,
* G = 2, 4, ..., 64 (6.02 dB steps); the gain is the string ratio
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
* ---- sense paths: switch on the tap side (off junctions not on X), then Rs_k to X ----
* only X's error current flows here; it adds G_k*(rx + Rs_k) to Zf(k) = Rt*(1 - 1/G_k) +
* G_k*(rx + Rs_k). Rs_k sized for about the same band at codes 0 and 35 (bw bench at tt:
* 50.6 and 47.6 MHz; longer resistors for equal Zf left 31 MHz at 6 dB once X's well
* capacitance was off X)
* tap 5: the large switch alone, 5.3 ohm; tap 4: 20/40 switch, 110 ohm
XS5   t5   x    g5   vdd vss vddd zv_sw  wn=400 wp=880
XS4   t4   x    g4   vdd vss vddd zv_sw  wn=20  wp=40
* taps 3..0: 10/20 switch, 218 ohm, plus a res_high_po
XS3   t3   s3   g3   vdd vss vddd zv_sw  wn=10  wp=20
XRS3  s3   x    vss  sky130_fd_pr__res_high_po w=5.73 l=0.5
XS2   t2   s2   g2   vdd vss vddd zv_sw  wn=10  wp=20
XRS2  s2   x    vss  sky130_fd_pr__res_high_po w=2.85 l=1.765
XS1   t1   s1   g1   vdd vss vddd zv_sw  wn=10  wp=20
XRS1  s1   x    vss  sky130_fd_pr__res_high_po w=1.41 l=2.565
XS0   t0   s0   g0n  vdd vss vddd zv_sw0 wn=10  wp=20
XRS0  s0   x    vss  sky130_fd_pr__res_high_po w=0.69 l=3.095
.ends zv_lad1
