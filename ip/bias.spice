* zv_bias: constant-gm bias of the Zarvia IF VGA, one current per OFC stage.
*
* ib1, ib2 : bias current sourced OUT of the block into each OFC's diode-connected
*            nfet_g5v0d10v5 (10/2 um); 25 uA each at tt, twice the core current.
* vdd, vss : 4.5 to 5.5 V supply, -40 to 125 C.
*
* Beta multiplier: xmn1 (unit, 32/8) and xmn2a..d (K = 4 units) share the gate vgn; xr
* (res_high_po) degenerates the K side; the pfet pair xmp1/xmp2 forces equal currents.
* In strong inversion gm1 = 2*(1 - 1/sqrt(K))/R = 1/R for K = 4, in weak inversion
* ln(K)/R; in between, where these devices sit, gm1*R stays at 1.02 to 1.08 over the five
* corners (block bench, figure gm_r). The OFC's X-port resistance goes as 1/gm of its
* devices, so with this bias rx tracks the gain string's res_high_po and the bandwidth
* tracks 1/(R*C) (the architecture, bias.spice row). The currents themselves go roughly
* as 1/(mobility*R^2) and so move with corner and temperature (hot and low R: more).
*
* Core current 12.5 uA a side, R about 11.3 kohm at tt; the outputs mirror it 2:1. The
* block takes about 83 uA at tt: 2 x 12.5 core, 2 x 25 out, 2 x 3 for the cascode
* biases, 1 for the start-up pull-up (budget 0.2 mA, the architecture, section Budgets).
*
.subckt zv_bias ib1 ib2 vdd vss

* ---- beta-multiplier nfets ----
* L = 8 um: long, so that channel-length modulation barely spoils the 1:K ratio and the
* square-law/exponential relation behind gm*R holds with little short-channel effect.
* W/L = 4 at 12.5 uA: gm/Id about 7.4 /V at tt (11.5 at ss_cold) against a
* weak-inversion peak near 18.5 /V, an inversion coefficient of about 3.5: moderately
* inverted, so Vgs stays near 1.05 V for headroom at 4.5 V, gm*R sits between the strong
* (1.0) and weak (1.39) limits, and the area (256 um2 a unit) keeps sigma(Vt) near
* 0.5 mV (Avt 8.2 mV*um).
xmn1  vgn vgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
* K = 4 separate units; body tied to their source s2 (own p-well in deep n-well), so the
* 5 V device's large body effect does not eat the I*R drop (about 0.14 V) from the
* Vgs difference: with the body at vss gm*R falls to about 0.75.
xmn2a d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmn2b d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmn2c d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmn2d d2  vgn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
* R: the gain string's res_high_po; w = 1.41 keeps the contact heads near 2% of R.
xr    s2  vss vss sky130_fd_pr__res_high_po w=1.41 l=47.85
* nfet cascode on the K side, gate vcn: holds d2 near vgn, so xmn2 works at about the
* Vds of the diode xmn1 whatever vdd is (without it the current moved 1.8% from 4.5 to
* 5.5 V at tt, with it 0.5%).
xmnc2 vgp vcn d2  vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58

* ---- beta-multiplier pfets (unit 48/4 at 12.5 uA) ----
* L = 4 um for output resistance and matching; W/L = 12 at 12.5 uA: gm/Id about 8.2 /V
* at tt, moderate inversion, Vsg about 1.25 V. Area 192 um2 a unit; the two outputs
* (2 units, 384 um2 each) differ by sigma(Vt) about 0.9 mV, about 0.7% in current.
xmp2  vgp vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmp1  p1  vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
* pfet cascode on xmp1 (gate vcp): holds p1 near vgp, so xmp1 copies xmp2 at equal Vsd.
xmc1  vgn vcp p1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58

* ---- pfet cascode bias vcp: two stacked pfet diodes fed by a quarter of xmn1 ----
* xmb1 is a quarter of xmp2 (same current density), so node b sits at vgp; xmb2 has the
* cascodes' density (0.52 uA per um of W at L = 1), so every pfet cascode's source sits,
* like b, near vgp, and each mirror pfet works at the Vsd of the diode xmp2. Output
* compliance: the current moves less than 0.03% up to a pin voltage of 3 V at ss_cold
* (4.5 V).
xmb1  b   b   vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmb2  vcp vcp b   vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmnb  vcp vgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---- nfet cascode bias vcn: two stacked nfet diodes fed by a quarter of xmp2 ----
* xmd1 is a quarter of xmn1 (m sits at vgn); xmd2 has xmnc2's density with the same
* source level, so d2 sits near m, that is near vgn. vcn is 2.2 to 2.35 V over the
* five corners.
xmb3  vcn vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmd2  vcn vcn m   vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmd1  m   m   vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---- outputs: 2 units of xmp2 each (25 uA), cascoded; one instance an output ----
* Cascoded output resistance of hundreds of Mohm: the current moves by about 0.01% for a
* pin voltage of 0.8 to 2.2 V (block bench, figure icomp_pct).
xmo1  o1  vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmoc1 ib1 vcp o1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmo2  o2  vgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58
xmoc2 ib2 vcp o2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58

* ---- start-up ----
* Without it the core stays at zero current on both supply ramps at every corner. A weak
* pull-up (four 0.42/20 pfets in series, gate at vss; 0.6 to 1.8 uA over the corners,
* the only static cost) holds x high while the core is off; xms then draws current from
* the pfet diode into the nfet diode and both sides turn on. Once the core runs, xmsd
* (16/8, gate vgn, about 6 uA capacity) pulls x to about 20 mV and xms sees
* Vgs = x - vgn of about -1 V: off, it carries no current after start-up (block bench,
* figure ims_na).
xmsu0 u1  vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsu1 u2  vss u1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsu2 u3  vss u2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsu3 x   vss u3  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmsd  x   vgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xms   vgp x   vgn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends zv_bias
