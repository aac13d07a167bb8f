* zv_cfol: class-AB output current follower of the OFC
* g in (gain node); w out, 1.8 to 3.0 V at 4.5 V ss_cold; z out, I(z) = I(w) while ze is
* tied to vdd; ze tied to vss turns the replicas and z mirrors off (z then open); ib: 25 uA in

.subckt zv_cfol g w z vdd vss ib ze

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
* output NMOS: 2.7 x the diodes' width, L = 0.5; its quiescent current follows its Vds by DIBL
XMNo  nd   nc   w    w    sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 as=24 ad=12 ps=42.4 pd=1.2
* P diode in MNo's drain: in a positive clip nc reaches vdd and w tops out at vdd less this
* PMOS's Vsg less MNo's triode drop, as a negative clip bottoms out at MPo's Vsg with pc at vss,
* so both clip levels follow the same PMOS threshold over process and temperature; twice MPo's
* width makes up the triode drop: W1 clips within 20 mV of symmetric about vcm at every corner,
* against 39 to 101 mV with MNo's drain on vdd (overload bench). MNo's lower Vds lowers its
* quiescent current by DIBL (334 uA at tt, code 35, against 374 uA before)
XMPDo nd   nd   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=130 l=0.5 as=22.62 ad=18.85 ps=159.48 pd=132.9
* replica, a quarter of MNo, into the z mirror diode MPZ1 through MPZs (on with ze high)
XMNo4 zd   nc   w    w    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* ---- PMOS path, mirror image; pa well under MPf, MPd1, the rest on w ----
XMPSA pa   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 as=40 ad=30 ps=38.13 pd=3.6
XMNSC pc   ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPf  vss  g    pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 as=15 ad=7.5 ps=27.4 pd=1.2
XMPd1 pb   pb   pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 as=15 ad=7.5 ps=27.4 pd=1.2
XMPd2 pc   pc   pb   w    sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 as=15 ad=7.5 ps=27.4 pd=1.2
XMPo  vss  pc   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=65 l=0.5 as=29.25 ad=19.5 ps=36.1 pd=2.4
XMPo4 zq   pc   w    w    sky130_fd_pr__pfet_g5v0d10v5 w=16.25 l=0.5 as=4.712 ad=4.712 ps=33.08 pd=33.08

* ---- z enable: switches in the replica branches' drains, on with ze at vdd (about 4 V of gate
* drive, outside the replicas' Vgs); with ze at vss no current flows in the replicas or the z
* mirrors, about 0.4 mA an OFC at tt; the inverter draws none ----
XMPZs zd   zeb  zn   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=1.45 ps=21.16 pd=10.58
XMNZs zq   ze   zp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMPI  zeb  ze   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNI  zeb  ze   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- z mirrors, 1:5: w carries the outputs and their quarter replicas, I(w) = 5/4 (I(MNo) -
* I(MPo)), so I(z) = 5 (I(MNo4) - I(MPo4)) = I(w) (1:4 gave 0.8 I(w) by design) ----
XMPZ1 zn   zn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 as=18 ad=9 ps=32.4 pd=1.2
XMPZ2 z    zn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 as=54 ad=45 ps=46.2 pd=4.5
XMNZ1 zp   zp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMNZ2 z    zp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 as=21.6 ad=18 ps=31.2 pd=3

.ends zv_cfol
