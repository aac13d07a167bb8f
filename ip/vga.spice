* zv_vga: Zarvia IF VGA, 6 to 41 dB in 1 dB steps, two OFC stages
* vin: from the mixer via 200 ohm, referred to vcm; vout: W2; vcm: vdd/2; g1_*, g2_*: tap
* lines, tap 0 active low; fs: fast-settle line; vdd 4.5 to 5.5 V; vddd: 1.8 V logic

.subckt zv_vga vin vout vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5
+ fs vdd vss vddd
XBIAS ib1 ib2 vdd vss zv_bias
* stage 1, 6 to 36 dB (G = 2 ... 64); z of both OFCs off (ze on vss) and returned to vdd:
* no replica current is drawn and none enters vcm
XOFC1 vin x1 w1 vdd vdd vss ib1 vcm vcm vss zv_ofc
* ladder 1 returns on its own vcm line
XLAD1 w1 x1 vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 vdd vss vddd zv_lad1
* Cc/Rb; fs high for 32 clocks after each stage-1 change and after reset
XCC   w1 y2 vcm fs vdd vss vddd zv_cc
* stage 2, 0 to 5 dB (G = 1 ... 1.778)
XOFC2 y2 x2 vout vdd vdd vss ib2 vcm vcm vss zv_ofc
XLAD2 vout x2 vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd vss vddd zv_lad2
* wire-load estimates between the blocks (about 200 um each)
CW1   w1  vss 40f
CWY2  y2  vss 40f
.ends zv_vga
