* Zarvia tap switch: transmission gate with its own 1.8 V to 5 V level shifter and drivers
* zv_sw a b en (vddd = on, off while vddd is 0), zv_sw0 a b enn (0 = on, on while vddd 0),
* then vdd vss vddd wn wp; a, b 1.5 to 3.2 V; en/enn 0 or vddd (1.62 to 1.98 V) via ~1 kohm

* ---- core: a b, on/off commands (0..vddd), supplies, MIM returns and keeper gates
*      for q and qb ----
.subckt zv_sw_core a b on off vdd vss rq rqb kq kqb wn=400 wp=880
+ wpq=1 lpq=0.5 wpqb=1 lpqb=0.5 wnq=1 lnq=0.5 wnqb=1 lnqb=0.5
* H: the latch node that must come up high with vddd at 0 (zv_sw qb, zv_sw0 q); L: the other
* input pull-downs: 12 um at Vgs 1.62 V (ss_cold) overpowers a 1 um PMOS at 4.5 V; with
* vddd lost and vdd up both release and the latch keeps its state (a low H is held by
* these 12 um against a 1 um PMOS in leakage; sw bench, 40 us); vddd back rewrites it
xmon qb on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
xmoff q off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
* latch, cross-coupled PMOS and NMOS (regenerates at any vdd, leakage only in either state);
* H side the stronger PMOS 1/0.5 and weaker NMOS 0.42/1, L side PMOS 0.5/0.5, NMOS 2/0.5
xpq q qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wpq} l={lpq} as={0.29*wpq} ad={0.29*wpq} ps={2*(wpq+0.29)} pd={2*(wpq+0.29)}
xpqb qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wpqb} l={lpqb} as={0.29*wpqb} ad={0.29*wpqb} ps={2*(wpqb+0.29)} pd={2*(wpqb+0.29)}
xnq q qb sq vss sky130_fd_pr__nfet_g5v0d10v5 w={wnq} l={lnq} as={0.29*wnq} ad={0.29*wnq} ps={2*(wnq+0.29)} pd={2*(wnq+0.29)}
xnqb qb q sqb vss sky130_fd_pr__nfet_g5v0d10v5 w={wnqb} l={lnqb} as={0.29*wnqb} ad={0.29*wnqb} ps={2*(wnqb+0.29)} pd={2*(wnqb+0.29)}
* keeper enables: gate at vddd on the H side (no hold of H low while vddd is 0), at vdd on L
xkq sq kq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkqb sqb kqb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* power-up charge split: 4x4 um MIM (32 fF), H to vdd, L to vss; splits q/qb before any
* device conducts and carries most of the margin. Mismatch runs, 10 cells of each variant,
* five corners, vdd ramps of 10 ns, 1 us, 100 us, vddd at 0: 1200 samples right, 600 more
* with the MIMs halved; without them 4 of the 15 corner and ramp runs had cells wrong
xcq q rq sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcqb qb rqb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* k = not qb (high = on); small, so qb carries no large gate of one type
xkp k qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkn k qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* slow-release stage (make before break), d low = on: falls through the 8 um NMOS, rises
* through the 4 um PMOS and about 14.6 kohm (res_high_po 0.69 x 30, 325 ohm/sq) into 100 fF
* (MIM 7 x 7): RC about 1.5 ns, set by poly and MIM, not MOS corners. On takes the fast
* path (en on the qb pull-down), off the vddd inverter: a cell opens 1.5 to 4.5 ns after
* another closes on the same edge, either variant (sw bench, five corners)
xrp dr k vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrr dr d vss sky130_fd_pr__res_high_po w=0.69 l=30
xrn d k vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrc d vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* drivers sized for wn=400/wp=880 (gn about 0.8 pF, gp 1.8 pF at an estimated 2 fF/um);
* smaller gates switch a little earlier on both edges and keep the overlap (wn=10 run at tt,
* ss_hot, ff_cold). Gates swing 0..vdd; kickback takes nodes 0.1 V above vdd, 0.2 V below
* vss in edges (ff_cold, ss_cold transients): about 5.7 V across a pair at vdd = 5.5 V
* during an edge, no more than vdd settled
* gn = not d: three stages, fan-out about 4; the final PMOS (64 um) closes the NMOS gate
xb1p b1 d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb1n b1 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xb2n b2 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgnp gn b2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 as=18.56 ad=18.56 ps=128.58 pd=128.58
xgnn gn b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58
* gp = d: four stages; the final NMOS (80 um) closes the PMOS gate
xc1p c1 d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc1n c1 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc2p c2 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xc2n c2 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xc3p c3 c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58
xc3n c3 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xgpp gp c3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xgpn gp c3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* the transmission gate, L = 0.5: NMOS body at vss, PMOS body (n-well) at vdd. wn=400 wp=880
* (stage-1 36 dB tap): Ron 5.3 ohm tt, 8.7 ohm ss_hot at vdd/2; Ron x wn about 2.1
* kohm*um tt, 3.5 ss_hot. wp/wn = 2.2 holds Ron at 5.3 to 5.6 ohm over 1.8 to 2.8 V at tt
* (DC sweep): the PMOS gives 6x less per um at vdd/2, the NMOS loses drive above 2.8 V to
* body effect
xtn a gn b vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xtp a gp b vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends zv_sw_core

* ---- zv_sw: en high = on; default off (H = qb) ----
.subckt zv_sw a b en vdd vss vddd wn=400 wp=880
* vddd inverter for the off command (5/2.5 um: 2/1 made the zv_sw0 off edge too slow)
xinp enb en vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xinn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
* on = en (direct, the fast path), off = not en; q (L): MIM to vss, keeper gate vdd;
* qb (H): MIM to vdd, keeper gate vddd
xc a b en enb vdd vss vss vdd vdd vddd zv_sw_core wn={wn} wp={wp}
+ wpq=0.5 lpq=0.5 wnq=2 lnq=0.5 wpqb=1 lpqb=0.5 wnqb=0.42 lnqb=1
.ends zv_sw

* ---- zv_sw0: enn low = on; default on (H = q) ----
.subckt zv_sw0 a b enn vdd vss vddd wn=400 wp=880
* two vddd inverters: on = not enn, off = enn delayed by one inverter, so both edges take
* the same paths as in zv_sw (one inverter later)
xi1p ion enn vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xi1n ion enn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
xi2p ioff ion vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xi2n ioff ion vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
* q (H): MIM to vdd, keeper gate vddd; qb (L): MIM to vss, keeper gate vdd
xc a b ion ioff vdd vss vdd vss vddd vdd zv_sw_core wn={wn} wp={wp}
+ wpq=1 lpq=0.5 wnq=0.42 lnq=1 wpqb=0.5 lpqb=0.5 wnqb=2 lnqb=0.5
.ends zv_sw0
