* zv_cfol: class-AB output current follower of the OFC
* g in (gain node); w out, 1.8 to 3.0 V at 4.5 V ss_cold; z out, I(z) = I(w); ib: 25 uA in

.subckt zv_cfol g w z vdd vss ib

* ---- own reference: 25 uA from zv_ccii into MNB, 10/2 (w coupled onto the sinks stays on this line) ----
XMNB  ib   ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNR  vbp  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPR  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2

* ---- NMOS path: chain 50 uA, follower 50 uA (100 uA sink less the chain) ----
* g reaches the pair through a follower and two own-type diodes: Iq is a same-type ratio.
* L = 0.5 keeps the poles far above crossover (L = 1 cost 16 deg of stage-2 margin); the
* g - w offset lies inside the loop. Bodies: na island (MNf, MNd1), the rest on w
XMNSA na   ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 as=24 ad=12 ps=42.4 pd=1.2
XMPSC nc   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 as=22.5 ad=15 ps=28.6 pd=2.4
XMNf  vdd  g    na   na   sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMNd1 nb   nb   na   na   sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMNd2 nc   nc   nb   w    sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* output NMOS, drain on vdd: 2.7 x the diodes' width; at L = 0.5 its larger Vds (less
* threshold by DIBL) gives about 330 uA quiescent (620 uA at 5 x, seen at tt)
XMNo  vdd  nc   w    w    sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 as=24 ad=12 ps=42.4 pd=1.2
* replica, a quarter of MNo, into the z mirror diode MPZ1
XMNo4 zn   nc   w    w    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* ---- PMOS path, mirror image; pa well under MPf, MPd1, the rest on w ----
XMPSA pa   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 as=40 ad=30 ps=38.13 pd=3.6
XMNSC pc   ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPf  vss  g    pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 as=15 ad=7.5 ps=27.4 pd=1.2
XMPd1 pb   pb   pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 as=15 ad=7.5 ps=27.4 pd=1.2
XMPd2 pc   pc   pb   w    sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 as=15 ad=7.5 ps=27.4 pd=1.2
XMPo  vss  pc   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=65 l=0.5 as=29.25 ad=19.5 ps=36.1 pd=2.4
XMPo4 zp   pc   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=16.25 l=0.5 as=4.712 ad=4.712 ps=33.08 pd=33.08

* ---- z mirrors, 1:4, so that I(z) = I(MNo) + I(MNr) - I(MPo) - I(MPr) = I(w) ----
XMPZ1 zn   zn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 as=18 ad=9 ps=32.4 pd=1.2
XMPZ2 z    zn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
XMNZ1 zp   zp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMNZ2 z    zp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 as=21.6 ad=14.4 ps=27.6 pd=2.4

.ends zv_cfol
