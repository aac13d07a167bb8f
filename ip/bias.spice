* zv_bias: constant-gm bias of the Zarvia IF VGA, 25 uA to each OFC stage
* ib1, ib2: 25 uA out at tt into each OFC's 10/2 nfet diode; vdd 4.5 to 5.5 V, -40 to 125 C
.subckt zv_bias ib1 ib2 vdd vss

* ---- beta multiplier: xmn1 unit, xmn2a..d K = 4, xr on the K side, xmp1/xmp2 equal
* currents. gm1*R is 1 (strong inversion) to ln(K) = 1.39 (weak); here 1.02 to 1.08 over
* the five corners (bias bench, gm_r), so the OFCs' rx tracks the string's res_high_po and
* the band 1/(R*C). Currents go as 1/(mobility*R^2): more when hot or R low. ----
* 12.5 uA a side, R about 11.3 kohm at tt
* L = 8: little CLM on the 1:K ratio. W/L = 4: gm/Id 7.4 /V tt, 11.5 ss_cold (weak-inversion
* peak 18.5), IC about 3.5; Vgs about 1.05 V for 4.5 V headroom; 256 um2 a unit for
* sigma(Vt) about 0.5 mV (Avt 8.2 mV*um)
xmn1  vgn vgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
* K = 4 units, body on their source s2 (own p-well in deep n-well) so body effect does not
* eat the 0.14 V I*R drop; body at vss gave gm*R about 0.75
xmn2a d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmn2b d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmn2c d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmn2d d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
* R: string's res_high_po; w = 1.41 keeps contact heads near 2% of R
xr    s2  vss vss sky130_fd_pr__res_high_po w=1.41 l=47.85
* cascode, gate vcn: xmn2 at xmn1's Vds; current moves 0.5% for vdd 4.5 to 5.5 V at tt
* (1.8% without)
xmnc2 vgp vcn d2  vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58

* ---- beta-multiplier pfets, unit 48/4 at 12.5 uA ----
* L = 4 for output resistance and matching; W/L = 12: gm/Id 8.2 /V tt, Vsg about 1.25 V;
* 192 um2 a unit, outputs (384 um2) differ by sigma(Vt) 0.9 mV, about 0.7% in current
xmp2  vgp vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmp1  p1  vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
* cascode, gate vcp: xmp1 at xmp2's Vsd
xmc1  vgn vcp p1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58

* ---- vcp: two stacked pfet diodes fed by a quarter of xmn1 ----
* xmb1 a quarter of xmp2 (b at vgp); xmb2 at the cascodes' 0.52 uA/um (L = 1), so every
* mirror pfet works at xmp2's Vsd; outputs move < 0.03% up to a 3 V pin (ss_cold, 4.5 V)
xmb1  b   b   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmb2  vcp vcp b   vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmnb  vcp vgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---- vcn: two stacked nfet diodes fed by a quarter of xmp2 ----
* xmd1 a quarter of xmn1 (m at vgn), xmd2 at xmnc2's density: d2 near vgn; vcn 2.2 to
* 2.35 V over the five corners
xmb3  vcn vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmd2  vcn vcn m   vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmd1  m   m   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---- outputs: 2 units of xmp2 each (25 uA), cascoded ----
* current moves about 0.01% for a pin at 0.8 to 2.2 V (bias bench, icomp_pct)
* block total about 83 uA at tt: 2 x 12.5 core, 2 x 25 out, 2 x 3 cascode bias, 1 start-up
xmo1  o1  vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmoc1 ib1 vcp o1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmo2  o2  vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmoc2 ib2 vcp o2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58

* ---- start-up: without it the core stays at zero on both ramps at every corner ----
* pull-up: four 0.42/20 pfets, gate at vss, 0.6 to 1.8 uA over corners (the only static
* cost), holds x high while the core is off; xms then feeds the pfet diode into the nfet
* Running, xmsd (16/8, about 6 uA) pulls x to about 20 mV: xms at Vgs about -1 V, off
* (bias bench, ims_na)
xmsu0 u1  vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsu1 u2  vss u1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsu2 u3  vss u2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsu3 x   vss u3  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsd  x   vgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xms   vgp x   vgn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends zv_bias
