* zv_tia: transimpedance gain stage of the OFC
* in: zv_ccii's z current, about 1.1 V (keeps zv_ccii's N z cascode saturated); g: gain
* node, 1.5 V to vdd - 0.6 V, Zt = Zto/(1 + s*Zto*Cp); ib: 25 uA in from zv_ccii

.subckt zv_tia in g vdd vss ib

* ---- own reference: 25 uA into MNB, 10/2 (the density of every mirror here) ----
* two stacked diodes: nb is the mirror line, ib (two Vgs) the gate of MNR's cascode. MNBs and
* MNRc 2.5/0.5 (10/2's W/L, a sixteenth of its area): MNRc's drain is vbp's one device load to
* ground, and vbp lagging vdd at 10 MHz is what makes MPS's current follow vdd (zv_tia of both
* stages to vout, code 0, 10 MHz, tt: 30.7 mV/V against 36.7 at 10/2; scratch AC run, schematic,
* zv_tia's vdd terminals on a source of their own)
XMNB  nb   nb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNBs ib   ib   nb   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
* MNRc, MNBs's replica, holds MNR at MNB's Vds: at vbp (3.7 V) MNR carried 1.4% more than MNB
* and followed vdd through its own gds (tt)
XMNR  nr   nb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNRc vbp  ib   nr   vss  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
* wide-swing P diode: MPRc at MPSc's density puts MPR at MPS's Vsd (0.46 V at tt; as a plain
* diode at 1.34 V, MPS carried 5% less than 4 x MPR); its drain is vbp's only ground-side load
XMPR  prs  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
XMPRc vbp  vcp  prs  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 as=15 ad=7.5 ps=27.4 pd=1.2
* vb: a reference-like diode (MNV1, sets ~1.1 V for `in`) under a replica of MNG at MNG's
* density (MNV2: 25 uA in 5/1 against 100 uA in 20/1), both fed by a 25 uA P copy, cascoded
* so that vb (and with it `in`) does not follow vdd through MPV's Vsd (20 mV/V, tt)
XMPV  pvs  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2 as=15 ad=7.5 ps=27.4 pd=1.2
XMPVc vb   vcp  pvs  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 as=15 ad=7.5 ps=27.4 pd=1.2
XMNV2 vb   vb   v1   vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMNV1 v1   v1   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* vcp: cascode gate for the g-node source, narrow P diode (2/1 per 25 uA against the
* source's 25/2 per 25 uA) -> about 1.3 Vov of Vds on MPS
XMNK  vcp  nb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPK  vcp  vcp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- signal path ----
* hold: keeps `in` (zv_ccii's z) off vdd while the bias starts (vb near 1.2 V, zv_ccii's P z mirror
* on before this stage's sink); in operation vb sits 1.5 V above `in` and it is off. Body on its
* source in a well of its own, so `in` gets no junction to vdd. 4/1: it sinks the mirror's start-up
* current at a lower Vsg than 2/1 at no cost in operation (off; about 3 fF on `in`, none to vdd):
* z peaks at 3.72 V (stage 1) and 3.29 V (stage 2), start-up 2.71 us (start-up bench and device
* stress record, ff_hot, extracted; 5.503 V in the same bench before the hold)
XMPH  vss  vb   in   in   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* sink at `in`: 100 uA (4 x the reference), 80 um2; its conductance only shunts 1/gm(MNG)
XMNS  in   nb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 as=24 ad=12 ps=42.4 pd=1.2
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

* vbp and vcp decoupled to vdd, the rail they are referred to (PMOS, gate on the line), so
* that the g-node source follows vdd at 10 MHz: without them 27.1 and 29.1 dB against 29.9
* (input-referred, code 0, 10 MHz, ss_hot). vbp's twice (two 20/20): 30.9 mV/V against 36.7
* alone, 27.8 with the small cascodes (the scratch run above). With MPSc's well on its source
* (not built) 24.5; then MPS's gate alone tied to vdd through 1 uF gives
* 0.44 mV/V, MPSc's gate alone so tied 22.2: vbp's lag is most of what remains
XCDB  vdd  vbp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XCDC  vdd  vcp  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

.ends zv_tia
