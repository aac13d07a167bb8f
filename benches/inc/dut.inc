* Zarvia bench harness: supplies, vcm, the 200 ohm source, the IP and its load, following
* the architecture's bench conventions (section Benches). Included by every whole-IP deck.
* vin is fed through 200 ohm from a source referenced to the bench's vcm node; vcm is vdd/2
* behind 10 ohm with 100 nF; vout is loaded with 2 pF || 10 kohm returned to vcm and read as
* v(vout) - v(vcm). The deck sets vin_ac, vin_amp, fin, tone_td (the tone's start) and rcm
* (10 ohm) with .param before
* this file.
VDD   vdd   0     {vdd}
VDDD  vddd  0     {vddd}
VCMS  vcms  0     {vdd/2}
RCM   vcms  vcm   {rcm}
CCM   vcm   0     100n
VSRC  src   vcm   dc 0 ac {vin_ac} sin(0 {vin_amp} {fin} {tone_td})
RSRC  src   vin   200
XDUT  vin vout vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs vdd 0 vddd
+     zv_vga
RL    vout  vcm   10k
CL    vout  vcm   2p
