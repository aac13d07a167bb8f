* Stress copy of the bw bench: 20 fF added from W1 to OFC1's bias input ib1
.param code=35 vin_ac=1 vin_amp=0 fin=1meg rcm=10 tone_td=0
VDD   vdd   0     {vdd}
VDDD  vddd  0     {vddd}
VCMS  vcms  0     {vdd/2}
RCM   vcms  vcm   {rcm}
CCM   vcm   0     100n
VSRC  src   vcm   dc 0 ac 1
RSRC  src   vin   200
RL    vout  vcm   10k
CL    vout  vcm   2p
.include benches/inc/lines.inc
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
* the IP from its blocks as in ip/vga.spice, plus CST
XBIAS ib1 ib2 vdd 0 zv_bias
XOFC1 vin x1 w1 vdd vdd 0 ib1 vcm vcm 0 zv_ofc
XLAD1 w1 x1 vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 vdd 0 vddd zv_lad1
XCC   w1 y2 vcm fs vdd 0 vddd zv_cc
XOFC2 y2 x2 vout vdd vdd 0 ib2 vcm vcm 0 zv_ofc
XLAD2 vout x2 vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd 0 vddd zv_lad2
CW1   w1  0 40f
CWY2  y2  0 40f
* the stress: about 200 um of wire beside W1
CST   w1  ib1 20f
.control
set num_threads=1
* read by benches/post/zvpost.py bw
shell rm -f bw_c35.txt bw_c0.txt
alter vcode dc = 35
ac dec 40 1k 1g
let gdb = db(v(vout) - v(vcm))
let gph = 180/pi*cph(v(vout) - v(vcm))
wrdata bw_c35.txt gdb gph
alter vcode dc = 0
ac dec 40 1k 1g
let gdb = db(v(vout) - v(vcm))
let gph = 180/pi*cph(v(vout) - v(vcm))
wrdata bw_c0.txt gdb gph
.endc
.end
