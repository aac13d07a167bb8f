* Zarvia power-off paths: vcm first, vdd and vddd at 0, p-well diodes added
.param rcm=10
* the start-up bench's vcm-first case held as an operating point: both supplies off, vcm
* at 2.5 V behind its 10 ohm, vin at vcm through the 200 ohm source
VDD   vdd   0     dc 0
VDDD  vddd  0     dc 0
VCMS  vcms  0     dc 2.5
RCM   vcms  vcm   {rcm}
VSRC  src   vcm   dc 0
RSRC  src   vin   200
XDUT  vin vout vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs vdd 0 vddd
+     zv_vga
RL    vout  vcm   10k
* every tap and fs line low through 1k, as the unpowered logic leaves them
RG10 g1_0n 0 1k
RG11 g1_1  0 1k
RG12 g1_2  0 1k
RG13 g1_3  0 1k
RG14 g1_4  0 1k
RG15 g1_5  0 1k
RG20 g2_0n 0 1k
RG21 g2_1  0 1k
RG22 g2_2  0 1k
RG23 g2_3  0 1k
RG24 g2_4  0 1k
RG25 g2_5  0 1k
RFS  fs    0 1k
* the OFC cell's isolated p-wells over its deep n-wells (on vdd), which no extraction carries:
* the drawn islands (deep n-well less n-well in build/layout/zv_ofc.gds: area um2, perimeter um),
* zv_ccii's na and xr in one deep n-well, zv_cfol's na and w in the other, in both stages;
* the kit's p-well to deep n-well junction (saturation current per area and per perimeter,
* emission coefficient, gap, xti, tnom), DC only
.model pwdnw_na  d is={1.4693e-17*642.0+7.41e-18*101.5} n=1.0791 eg=1.17 xti=3 tnom=30
.model pwdnw_xr  d is={1.4693e-17*1333.2+7.41e-18*159.3} n=1.0791 eg=1.17 xti=3 tnom=30
.model pwdnw_fna d is={1.4693e-17*117.3+7.41e-18*43.3} n=1.0791 eg=1.17 xti=3 tnom=30
.model pwdnw_w   d is={1.4693e-17*172.8+7.41e-18*53.6} n=1.0791 eg=1.17 xti=3 tnom=30
DNA1 xdut.xofc1.xcc_na  vdd pwdnw_na
DXR1 xdut.xofc1.xcc_xr  vdd pwdnw_xr
DFN1 xdut.xofc1.xfol_na vdd pwdnw_fna
DW1  xdut.w1            vdd pwdnw_w
DNA2 xdut.xofc2.xcc_na  vdd pwdnw_na
DXR2 xdut.xofc2.xcc_xr  vdd pwdnw_xr
DFN2 xdut.xofc2.xfol_na vdd pwdnw_fna
DW2  vout               vdd pwdnw_w
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
.include ip/vga.spice
* every device's terminal currents at the operating point (read in the second pass)
.option savecurrents
.control
set num_threads=1
op
* the flattened netlist, which runs/poweroff_paths.py joins with its own pass's currents
listing expand > poweroff_net.txt
let icm = -i(VCMS) * 1000
let vcmo = v(vcm)
print icm vcmo
echo "icm_off_ma = $&icm"
.endc
.end
