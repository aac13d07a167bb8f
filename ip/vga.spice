* zv_vga: Zarvia IF VGA, 6 to 41 dB in 1 dB steps (the architecture, block diagram).
*
* vin   input (from the mixer through 200 ohm; referred to vcm)
* vout  output W2 (2 pF || 10 kohm load in the benches)
* vcm   common-mode pin (vdd/2 from the bench, 10 ohm with 100 nF)
* g1_0n g1_1..g1_5  stage-1 tap lines (6, 12, ..., 36 dB); tap 0 active low
* g2_0n g2_1..g2_5  stage-2 tap lines (0, 1, ..., 5 dB); tap 0 active low
* fs    fast-settle line, high for 32 clocks after each stage-1 change and after reset
* vdd   4.5 to 5.5 V; vss; vddd the 1.8 V logic supply of the tap lines
*
* Stage 1: OFC1 with ladder 1 (G = 2 ... 64, binary); stage 2: OFC2 with ladder 2
* (G = 1 ... 1.778); Cc/Rb between them. z of both OFCs returns to vdd (voltage mode): no
* replica current enters vcm (design-review finding DR3). Ladder 1 has its own vcm line.

.subckt zv_vga vin vout vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5
+ fs vdd vss vddd
XBIAS ib1 ib2 vdd vss zv_bias
XOFC1 vin x1 w1 vdd vdd vss ib1 zv_ofc
XLAD1 w1 x1 vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 vdd vss vddd zv_lad1
XCC   w1 y2 vcm fs vdd vss vddd zv_cc
XOFC2 y2 x2 vout vdd vdd vss ib2 zv_ofc
XLAD2 vout x2 vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd vss vddd zv_lad2
* wire-load estimates between the blocks (about 200 um each)
CW1   w1  vss 40f
CWY2  y2  vss 40f
.ends zv_vga
