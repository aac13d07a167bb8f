* zv_ccii: compensated class-AB translinear CCII+ (the architecture, "The loop and the technique").
*
* y  high-impedance voltage input
* x  low-impedance port, follows y; carries the loop's error current
* z  current output: I(z, out of the cell) = I(MNx) - I(MPx) = -I(x, into the cell), through
*    wide-swing cascoded mirrors, into the low-impedance input of zv_tia
* ib bias line: 25 uA flows in from zv_bias into the wide-swing diode MNB (W/L = 20/4) with
*    its cascode MNBc; ib (about 1.1 V) is the N mirror gate line, from which zv_tia and
*    zv_cfol of the same OFC mirror from this node too
*
* Each output device is reached from y through a follower and a two-diode level shift of its
* own type, so x - y is a difference of same-type Vgs at equal current density:
*   NMOS path  x = y - Vgs(MNf) + Vgs(MNd1) + Vgs(MNd2) - Vgs(MNx)
*   PMOS path  x = y + Vsg(MPf) - Vsg(MPd1) - Vsg(MPd2) + Vsg(MPx)
* No NMOS-PMOS threshold difference enters x - y (design-review finding DR1).
* Bodies: every device of the two signal paths has its body on its own source (PMOS in own
* n-wells, NMOS in isolated p-wells of a deep n-well). With bodies at the rails the 5 V
* devices' body effect (about +0.56 V of Vgs at 2.25 V of source-body bias) leaves no room at
* 4.5 V: the PMOS x gate would sit near 0.2 V (design-review finding DR8, second option:
* tub capacitance counted in the phase margin).
* Currents (tt): chains 200 uA, followers 200 uA, x pair 500 uA quiescent, z mirrors 500 uA.
* Densities: followers and diodes W/L = 120/1 (N) and 200/1 (P) at 200 uA, the x devices
* 2.5 times wider at 500 uA, so x - y cancels at equal density. The chains run at 200 uA
* rather than 100 uA: the diodes' lower 1/gm drives the x gates harder, which halves X's
* inductive rise at 100 MHz (rx 253 -> 158 ohm at tt). The rise, times 64 in stage 1's
* feedback impedance, dipped the 41 dB response and kept bw_ratio at 0.498 (ff_cold).

.subckt zv_ccii y x z vdd vss ib

* ---- bias references (ib = 25 uA) ----
* The follower currents are differences of N-mirror and P-mirror copies (2I - I), so every
* copy runs at the same Vds as its reference: wide-swing cascodes on all sources and on both
* references. First cut without them: +10.7 mV of x - y at ff_hot from CLM alone.
* All mirror devices at L = 4 (L = 2 sources beside L = 4 references gave 48 mV of x - y at
* ff_hot). MNB/MNBc: the OFC's reference, a wide-swing diode (ib is MNB's gate). MNB's own
* mismatch scales every N sink and, through MNRa, every P source alike, so it moves no
* follower current and can stay small (80 um2).
XMNB  nbs  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMNBc ib   vcn1 nbs  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* rough P line (uncascoded; it only feeds the cascode-gate diodes, whose current is not critical)
XMNRu vbpu ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPRu vbpu vbpu vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
* vcn1: N cascode gate, narrow diode (aspect 0.67 against the sinks' 5 per 25 uA) -> sinks
* keep about 0.4 V of Vds, above their 0.24 V Vdsat
XMPK1 vcn1 vbpu vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
XMNK1 vcn1 vcn1 vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* vcp1: P cascode gate, narrow diode (aspect 2 against the sources' 12.5 per 25 uA)
XMNK2 vcp1 ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPK2 vcp1 vcp1 vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* accurate P reference: cascoded N copy into a wide-swing P diode (vbp is MPR's gate), at
* 100 uA so that MNRa (320 um2) and MPR (800 um2) are large: their mismatch is the N/P ratio
* error that moves the follower currents, the largest term of the offset (30-sample sigma
* 4.4 mV with 20/2 and 25/2 references, 2.2 mV now)
XMNRa nra  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 as=36 ad=24 ps=43.6 pd=2.4
XMNRc vbp  vcn1 nra  vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 as=36 ad=24 ps=43.6 pd=2.4
XMPR  prs  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 as=72 ad=60 ps=47.2 pd=6
XMPRc vbp  vcp1 prs  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 as=72 ad=60 ps=47.2 pd=6
* cascode gate of the PMOS z mirror: narrow diode (W/L = 2/1 per 25 uA against MPM1's
* 125/1 per 500 uA) so that MPM1 keeps more than its Vdsat of Vds
XMNR2 vcp  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPCB vcp  vcp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* cascode gate of the NMOS z mirror: 25 uA from a PMOS unit into a narrow NMOS diode
XMPR2 vcn  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
XMNCB vcn  vcn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- NMOS path: follower MNf, diodes MNd1 MNd2, output MNx ----
* current sources, wide-swing cascoded: 400 uA sink at na (16 x MNB, 1280 um2), 200 uA source
* into nc (2 x MPR, 1600 um2)
XMNSA nas  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=320 l=4 as=108 ad=96 ps=50.8 pd=9.6
XMNSAc na  vcn1 nas  vss  sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 as=60 ad=48 ps=46 pd=4.8
XMPSC ncs  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=400 l=4 as=132 ad=120 ps=53.2 pd=12
XMPSCc nc  vcp1 ncs  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
* follower, 200 uA (400 uA sink less the 200 uA chain), 120 um2 for offset
XMNf  nfd  y    na   na   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
* bootstrap cascode: gate on nc = y + Vgs puts MNf's drain near y, so MNf runs at Vds = Vgs
* like the diodes (no DIBL offset) and its gds drops out of beta
XMNfc vdd  nc   nfd  nfd  sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
* level shift: two diodes at the follower's density; MNd1 matches MNf, MNd2 matches MNx
XMNd1 nb   nb   na   na   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
XMNd2 nc   nc   nb   nb   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
* x device: 2.5 x the diode width for 500 uA at equal density; gm sets rx
XMNx  dn   nc   x    x    sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 as=101.25 ad=90 ps=48.3 pd=9.6

* ---- PMOS path: follower MPf, diodes MPd1 MPd2, output MPx (mirror image) ----
XMPSA pas  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=800 l=4 as=252 ad=240 ps=65.2 pd=24
XMPSAc pa  vcp1 pas  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 as=132 ad=120 ps=53.2 pd=12
XMNSC pcs  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 as=60 ad=48 ps=46 pd=4.8
XMNSCc pc  vcn1 pcs  vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 as=36 ad=24 ps=43.6 pd=2.4
* follower 200 uA, 200 um2 for offset (PMOS Avt is 1.5 x the NMOS one)
XMPf  pfd  y    pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
* bootstrap cascode, mirror image of MNfc
XMPfc vss  pc   pfd  pfd  sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
XMPd1 pb   pb   pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
XMPd2 pc   pc   pb   pb   sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
XMPx  dp   pc   x    x    sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 as=161.54 ad=150 ps=55.26 pd=15.6

* ---- z mirrors: wide-swing cascoded, 1:1, input node = mirror gate ----
* PMOS: copies I(MNx) out of z. L = 1 for speed (L = 2 cost 13 deg of stage-2 phase margin);
* 125 um2, its mismatch times Zf/G ~ 130 ohm stays near 0.3 mV at the input
XMPM1 sp1  dn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 as=46.88 ad=37.5 ps=37.25 pd=4.8
XMPC1 dn   vcp  sp1  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 as=85.71 ad=75 ps=45.31 pd=8.4
XMPM2 sp2  dn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 as=46.88 ad=37.5 ps=37.25 pd=4.8
XMPC2 z    vcp  sp2  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 as=85.71 ad=75 ps=45.31 pd=8.4
* NMOS: copies I(MPx) into z. L = 1 for speed, 50 um2
XMNM1 sn1  dp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 as=22.5 ad=15 ps=28.6 pd=2.4
XMNC1 dp   vcn  sn1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 as=40 ad=30 ps=38.13 pd=3.6
XMNM2 sn2  dp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 as=22.5 ad=15 ps=28.6 pd=2.4
XMNC2 z    vcn  sn2  vss  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 as=40 ad=30 ps=38.13 pd=3.6

.ends zv_ccii
