* zv_tia: transimpedance gain stage of the OFC
* in: zv_ccii's z current, about 1.1 V (keeps zv_ccii's N z cascode saturated); g: gain
* node, 1.5 V to vdd - 0.6 V, Zt = Zto/(1 + s*Zto*Cp); ib: 25 uA in from zv_ccii

.subckt zv_tia in g vdd vss ib

* ---- own reference: 25 uA into MNB, 10/2 (the density of every mirror here) ----
XMNB  ib   ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNR  vbp  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPR  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
* vb: a reference-like diode (MNV1, sets ~1.1 V for `in`) under a replica of MNG at MNG's
* density (MNV2: 25 uA in 5/1 against 100 uA in 20/1), both fed by a 25 uA P copy
XMPV  vb   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
XMNV2 vb   vb   v1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMNV1 v1   v1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* vcp: cascode gate for the g-node source, narrow P diode (2/1 per 25 uA against the
* source's 25/2 per 25 uA) -> about 1.3 Vov of Vds on MPS
XMNK  vcp  ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPK  vcp  vcp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- signal path ----
* sink at `in`: 100 uA (4 x the reference), 80 um2; its conductance only shunts 1/gm(MNG)
XMNS  in   ib   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 as=24 ad=12 ps=42.4 pd=1.2
* common gate: 100 uA, input resistance 1/gm ~ 1 kohm against zv_ccii's MOhm z output; a
* current drawn out of in pulls g down: negative feedback with the non-inverting follower
XMNG  g    vb   in   vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* cascoded source into g: 100 uA, 200 um2; the cascode keeps Zto in the MOhm range
XMPS  gs   vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 as=40 ad=30 ps=38.13 pd=3.6
XMPSc g    vcp  gs   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 as=40 ad=30 ps=38.13 pd=3.6
* Cp: 17.5 x 17.5 um MIM, 0.61 pF: 64 deg on both loops at tt (0.35 pF gave 51 deg once
* the bias line no longer fed W1 back; 0.5 pF gave 60 deg, too little for extraction);
* slew 100 uA / Cp ~ 150 V/us against 2.5 V/us needed
XCP   g    vss  sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

.ends zv_tia
