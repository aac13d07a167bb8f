* Zarvia bench harness: supplies, vcm, the 200 ohm source, the IP and its load
* the deck sets vin_ac, vin_amp, fin, tone_td (tone start) and rcm (10 ohm) by .param first
VDD   vdd   0     {vdd}
VDDD  vddd  0     {vddd}
* vcm: vdd/2 behind rcm, 100 nF
VCMS  vcms  0     {vdd/2}
RCM   vcms  vcm   {rcm}
CCM   vcm   0     100n
* vos: an input offset a deck may alter; the source is referred to vcm
.param vos=0
VSRC  src   vcm   dc {vos} ac {vin_ac} sin({vos} {vin_amp} {fin} {tone_td})
RSRC  src   vin   200
XDUT  vin vout vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs vdd 0 vddd
+     zv_vga
* load returned to vcm; the output is read as v(vout) - v(vcm)
RL    vout  vcm   10k
CL    vout  vcm   2p
