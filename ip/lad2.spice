* zv_lad2: stage-2 gain ladder with Kelvin tap selection
* w: vout, string top; x: OFC2's X; vcm; g0n: tap 0 (0 dB, X to W), active low, zv_sw0
* (on with vddd at 0); g1..g5: taps 1..5 (1 ... 5 dB), active high

.subckt zv_lad2 w x vcm g0n g1 g2 g3 g4 g5 vdd vss vddd
* estimated metal of the vcm connection (about 0.1 ohm)
RMET  vcm  bot  0.1
* 48 identical res_high_po units (5.73 x 2.24 um, 200 ohm), Rt = 9.6 kohm: a light load on
* vout beside the bench's 10 kohm. Tap j at n_j = 48, 43, 38, 34, 30, 27 units, G_j =
* 48/n_j: 0, 0.955, 2.018, 2.990, 4.082, 4.998 dB, within 0.082 dB of j dB (the fewest
* units for 0.1 dB)
* bot -> t5: 27 units, 5400 ohm
XRU01 bot n1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU02 n1 n2 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU03 n2 n3 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU04 n3 n4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU05 n4 n5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU06 n5 n6 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU07 n6 n7 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU08 n7 n8 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU09 n8 n9 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU10 n9 n10 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU11 n10 n11 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU12 n11 n12 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU13 n12 n13 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU14 n13 n14 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU15 n14 n15 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU16 n15 n16 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU17 n16 n17 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU18 n17 n18 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU19 n18 n19 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU20 n19 n20 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU21 n20 n21 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU22 n21 n22 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU23 n22 n23 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU24 n23 n24 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU25 n24 n25 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU26 n25 n26 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU27 n26 t5 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* t5 -> t4: 3 units, 600 ohm
XRU28 t5 n28 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU29 n28 n29 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU30 n29 t4 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* t4 -> t3: 4 units, 800 ohm
XRU31 t4 n31 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU32 n31 n32 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU33 n32 n33 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU34 n33 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* t3 -> t2: 4 units, 800 ohm
XRU35 t3 n35 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU36 n35 n36 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU37 n36 n37 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU38 n37 t2 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* t2 -> t1: 5 units, 1000 ohm
XRU39 t2 n39 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU40 n39 n40 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU41 n40 n41 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU42 n41 n42 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU43 n42 t1 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* t1 -> w: 5 units, 1000 ohm
XRU44 t1 n44 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU45 n44 n45 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU46 n45 n46 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU47 n46 n47 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRU48 n47 w vss sky130_fd_pr__res_high_po w=5.73 l=2.24
* ---- sense paths: 10/20 switch (218 ohm at tt) plus Rs_j, so that Zf2(j) = Rt*(1 - 1/G_j)
* + G_j*(rx + Rs_j) is about 5.5 kohm on every tap: two thirds of stage 1's 8.3 kohm, stage
* 2's band 1.5 x stage 1's (at 4.6 kohm its phase margin fell to 46 deg at ff_hot) ----
* Rs_j, ohm: j 0: 5182  j 1: 3713  j 2: 2453  j 3: 1594  j 4: 870  j 5: 413
XS0   w    s0   g0n  vdd vss vddd zv_sw0 wn=10  wp=20
XRS0  s0   x    vss  sky130_fd_pr__res_high_po w=0.69 l=9.89
XS1   t1   s1   g1   vdd vss vddd zv_sw  wn=10  wp=20
XRS1  s1   x    vss  sky130_fd_pr__res_high_po w=0.69 l=6.77
XS2   t2   s2   g2   vdd vss vddd zv_sw  wn=10  wp=20
XRS2  s2   x    vss  sky130_fd_pr__res_high_po w=0.69 l=4.09
XS3   t3   s3   g3   vdd vss vddd zv_sw  wn=10  wp=20
XRS3  s3   x    vss  sky130_fd_pr__res_high_po w=1.41 l=5.71
XS4   t4   s4   g4   vdd vss vddd zv_sw  wn=10  wp=20
XRS4  s4   x    vss  sky130_fd_pr__res_high_po w=1.41 l=2.57
XS5   t5   s5   g5   vdd vss vddd zv_sw  wn=10  wp=20
XRS5  s5   x    vss  sky130_fd_pr__res_high_po w=2.85 l=2.37
.ends zv_lad2
