* zv_cc: interstage AC coupling with fast settle (the architecture, Blocks: cc.spice;
* design-review finding DR4).
*
* a    stage-1 output W1 (MIM bottom plate, whose parasitic then loads a low-impedance node)
* b    stage-2 input Y2
* vcm  common-mode pin
* fs   fast-settle line (1.8 V domain, high = closed): zv_sw from b to vcm
*
* Corner f_hp = 1/(2*pi*Rb*Cc) = 1/(2*pi * 200 kohm * 15 pF) = 53 kHz at tt; res and cap
* low (-15%, -11%) and cold (-3%) give about 72 kHz, inside the 100 kHz row.
* Fast settle: the switch (about 1 kohm on) discharges Cc with tau ~ 15 ns, so the 32 clocks
* (320 ns) of fs after a coarse change are about 20 tau.

.subckt zv_cc a b vcm fs vdd vss vddd
* Cc: 86.6 x 86.6 um MIM = 15.0 pF (2.0 fF/um2); c0 is the top plate, c1 the bottom plate
XCC  b    a    sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
* Rb: 0.35 um wide res_high_po, 200 um long = 200 kohm
XRB  b    vcm  vss  sky130_fd_pr__res_high_po w=0.35 l=200
* fast-settle switch: small transmission gate, Ron about 1 kohm or less
XFS  b    vcm  fs   vdd  vss  vddd  zv_sw wn=4 wp=8
.ends zv_cc
