* zv_cc: interstage AC coupling with fast settle
* a: W1 (MIM bottom plate, low-impedance side); b: Y2; vcm; fs: 1.8 V, high = b to vcm

.subckt zv_cc a b vcm fs vdd vss vddd
* Cc: 86.6 x 86.6 um MIM = 15.0 pF (2.0 fF/um2), c0 top plate, c1 bottom plate
* f_hp = 1/(2*pi*Rb*Cc) = 53 kHz at tt; about 72 kHz with res and cap low (-15%, -11%)
* and cold (-3%), under 100 kHz
XCC  b    a    sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
* Rb: 0.35 um wide res_high_po, 200 um long = 200 kohm
XRB  b    vcm  vss  sky130_fd_pr__res_high_po w=0.35 l=200
* fast settle: Ron about 1 kohm or less, tau ~ 15 ns: the 32 clocks (320 ns) of fs after
* a coarse change are about 20 tau
XFS  b    vcm  fs   vdd  vss  vddd  zv_sw wn=4 wp=8
.ends zv_cc
