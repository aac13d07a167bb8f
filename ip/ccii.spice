* zv_ccii: compensated class-AB translinear CCII+
* y in; x follows y, low impedance; z = -I(x in); ib: 25 uA in; tp, tn: x - y trim
* (tp - tn up: x down); ibt, ibo: 25 uA out to zv_tia, zv_cfol; other bodies at the rails

.subckt zv_ccii y x z vdd vss ib tp tn ibt ibo

* ---- reference: wide-swing diode, then RC filter (200 k, 2.5 pF: 320 kHz) that keeps
* signal and noise on the incoming line off every mirror gate ----
XMNB  nbs  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMNBc ib   vcn1 nbs  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XRF1  ib   rf1  vss  sky130_fd_pr__res_high_po w=0.35 l=53.8
XRF2  rf1  rf2  vss  sky130_fd_pr__res_high_po w=0.35 l=53.8
XRF3  rf2  rf3  vss  sky130_fd_pr__res_high_po w=0.35 l=53.8
XRF4  rf3  ibf  vss  sky130_fd_pr__res_high_po w=0.35 l=53.8
XCF1  ibf  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF2  ibf  vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* rough P line for the cascode-gate diodes
XMNRu vbpu ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPRu vbpu vbpu vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
* vcn1: narrow diode (aspect 0.67) -> sinks keep about 0.4 V of Vds
XMPK1 vcn1 vbpu vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
XMNK1 vcn1 vcn1 vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* vcp1: narrow diode (aspect 2)
XMNK2 vcp1 ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPK2 vcp1 vcp1 vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* P reference at 100 uA: 320 and 800 um2, their mismatch is the N/P ratio error (offset)
XMNRa nra  ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 as=36 ad=24 ps=43.6 pd=2.4
XMNRc vbp  vcn1 nra  vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 as=36 ad=24 ps=43.6 pd=2.4
XMPR  prs  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 as=72 ad=60 ps=47.2 pd=6
XMPRc vbp  vcp1 prs  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 as=72 ad=60 ps=47.2 pd=6
* z-mirror cascode gates: narrow diodes
XMNR2 vcp  ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPCB vcp  vcp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPR2 vcn  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
* vcn: a replica of MNC1 (diode) over a triode device on vcn, so that MNM1/2 keep about 1.5
* Vov of Vds at every corner (a narrow diode alone gave 0.45 V at ss_cold and 1.13 V at
* ff_hot, where MNC1/2 fell to 0.1 to 0.17 V and MNM2 carried 4.7 uA less than MNM1)
XMNCB vcn  vcn  sr   vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMNMr sr   vcn  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
* 25 uA copies out to zv_tia and zv_cfol's own diodes (cascoded: w coupled onto them does not reach zv_ccii's mirror line)
XMPTs ts   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 as=22.5 ad=15 ps=28.6 pd=2.4
XMPTc ibt  vcp1 ts   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 as=15 ad=7.5 ps=27.4 pd=1.2
XMPOs os   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=50 l=4 as=22.5 ad=15 ps=28.6 pd=2.4
XMPOc ibo  vcp1 os   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 as=15 ad=7.5 ps=27.4 pd=1.2

* ---- NMOS path: x = y - Vgs(MNf) + Vgs(MNd1) + Vgs(MNd2) - Vgs(MNx) ----
* 400 uA sink at na (1280 um2); 210 uA source into nc, 10 uA of it for the tp pair
XMNSA nas  ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=320 l=4 as=108 ad=96 ps=50.8 pd=9.6
XMNSAc na  vcn1 nas  vss  sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 as=60 ad=48 ps=46 pd=4.8
XMPSC ncs  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=420 l=4 as=138 ad=126 ps=54.2 pd=12.6
* cascodes at L = 0.5 and half the W/L: a quarter of the drain junction and Cgd that carry
* vdd onto nc and pa (0.66 V of Vsd left at ss_cold against 0.19 V of Vdsat)
XMPSCc nc  vcp1 ncs  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=52.5 l=0.5 as=23.6 ad=15.75 ps=28.6 pd=2.5
* follower, 200 uA, 120 um2 for offset; body on na (own island, with MNd1)
XMNf  nfd  y    na   na   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
* bootstrap cascode: MNf at Vds = Vgs like the diodes; MNfc, MNd2, MNx bodies on xr, so
* their wells' capacitance hangs on xr and not on x
XMNfc vdd  nc   nfd  xr   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
XMNd1 nb   nb   na   na   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
XMNd2 nc   nc   nb   xr   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 as=48 ad=36 ps=44.8 pd=3.6
* x device: 2.5 x the diode width for 500 uA at equal density; gm sets rx
XMNx  dx   nc   x    xr   sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 as=101.25 ad=90 ps=48.3 pd=9.6
* its cascode, gate bootstrapped on xr: dn follows vdd, and MNx's Cgd and drain junction
* carried that onto nc (input-referred 40.5 dB at 10 MHz, code 35, tt; 48 dB with MNx's
* drain held); a third of MNx's drain area on dn
XMNxc dn   xc   dx   xr   sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 as=30 ad=30 ps=38.13 pd=3.6
* xc = xr + Vgs of a narrow diode at 10 uA: MNx keeps 0.2 (ss_cold) to 0.6 V (ff_hot) of Vds
XMNls xc   xc   xr   xr   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPLs lss  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPLc xc   vcp1 lss  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* ---- PMOS path, mirror image: x = y + Vsg(MPf) - Vsg(MPd1) - Vsg(MPd2) + Vsg(MPx);
* pa well under MPf, MPd1, xr under MPfc, MPd2, MPx; 210 uA sink at pc, 10 uA of it
* from the tp pair ----
XMPSA pas  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=800 l=4 as=252 ad=240 ps=65.2 pd=24
XMPSAc pa  vcp1 pas  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 as=40 ad=30 ps=38.13 pd=3.6
XMNSC pcs  ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=168 l=4 as=63 ad=50.4 ps=46.4 pd=5.04
XMNSCc pc  vcn1 pcs  vss  sky130_fd_pr__nfet_g5v0d10v5 w=84 l=1 as=37.8 ad=25.2 ps=44 pd=2.52
XMPf  pfd  y    pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
XMPfc vss  pc   pfd  xr   sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
XMPd1 pb   pb   pa   pa   sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
XMPd2 pc   pc   pb   xr   sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 as=72 ad=60 ps=47.2 pd=6
XMPx  dp   pc   x    xr   sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 as=161.54 ad=150 ps=55.26 pd=15.6

* ---- replica of x driving the xr bodies: a tenth of the x pair (50 uA), drains on the
* rails; a fifth gave 0.7 deg more margin for 0.5 mW (loop bench, tt, schematic) ----
XMNxr vdd  nc   xr   xr   sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
XMPxr vss  pc   xr   xr   sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58

* ---- x - y correction: 20 uA pairs, cascoded tails; at tp = tn each moves 10 uA ----
* N pair sinks from nc (N chain current down: x down); P pair sources into pc (P chain
* current down less: x down too). 20 uA: +-11.3 mV at x, ss with low R at -40 C (ccii bench); 10 uA gave +-4.7 mV at ss_cold
XMT1  nc   tp   tcn  vss  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT2  vdd  tn   tcn  vss  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT5  tcs  ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMT5c tcn  vcn1 tcs  vss  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT3  pc   tp   tcp  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMT4  vss  tn   tcp  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMT6  tps  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMT6c tcp  vcp1 tps  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* ---- z mirrors: wide-swing cascoded 1:1, L = 1 for speed; the P copy cascoded twice ----
XMPM1 sp1  dn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 as=46.88 ad=37.5 ps=37.25 pd=4.8
XMPC1 dn   vcp  sp1  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 as=85.71 ad=75 ps=45.31 pd=8.4
XMPM2 sp2  dn   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 as=46.88 ad=37.5 ps=37.25 pd=4.8
* MPC2's drain held at zq = dn by MPC3, so MPC2 and MPM2 sit as MPC1 and MPM1 do: MPC2 with
* 2.4 V more Vsd (z at 1.1 V) gave MPM2 47 mV more Vsd and 6 uA (1.2%) more than MPM1 (tt)
XMPC2 zq   vcp  sp2  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 as=85.71 ad=75 ps=45.31 pd=8.4
XMPC3 z    vcq  zq   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 as=85.71 ad=75 ps=45.31 pd=8.4
* vcq = vdd - Vsg(MPM) - Vsg(MPC3): a 25 uA stack of their replicas at a twentieth
XMNQ  vcq  ibf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPQ1 q1   q1   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=6.25 l=1 as=1.81 ad=1.81 ps=13.08 pd=13.08
XMPQ2 vcq  vcq  q1   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 as=3.63 ad=3.63 ps=25.58 pd=25.58
XMNM1 sn1  dp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 as=22.5 ad=15 ps=28.6 pd=2.4
XMNC1 dp   vcn  sn1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 as=40 ad=30 ps=38.13 pd=3.6
XMNM2 sn2  dp   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 as=22.5 ad=15 ps=28.6 pd=2.4
XMNC2 z    vcn  sn2  vss  sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 as=40 ad=30 ps=38.13 pd=3.6

* ---- gate lines decoupled to vdd, the rail they are referred to (PMOS, gate on the line);
* input-referred at 10 MHz, ss_hot, without each: vcp1 (MPK2's 12 kohm) 37.4 dB on code 35
* against 40.3, vbp 39.4 on code 35, vcq 29.4 against 29.9 on code 0; vbpu's gained nothing ----
XCDB  vdd  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 as=8.7 ad=8.7 ps=60.58 pd=60.58
XCDC  vdd  vcp1 vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=20 as=34.8 ad=34.8 ps=240.58 pd=240.58
XCDQ  vdd  vcq  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 as=4.35 ad=4.35 ps=30.58 pd=30.58
.ends zv_ccii
