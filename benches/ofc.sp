* OFC cell bench: the drawn OFC closed on every tap of both ladders, phase margin
.param code=35 vin_ac=0 vin_amp=0 fin=1meg rcm=10
* Middlebrook's double injection at each OFC's w pin, as in the loop bench
.param vi1=0 ii1=0 vi2=0 ii2=0
VDD   vdd   0     {vdd}
VDDD  vddd  0     {vddd}
VCMS  vcms  0     {vdd/2}
RCM   vcms  vcm   {rcm}
CCM   vcm   0     100n
VSRC  src   vcm   dc 0
RSRC  src   vin   200
RL    vout  vcm   10k
CL    vout  vcm   2p
.include benches/inc/lines.inc
.include ip/bias.spice
.include ip/sw.spice
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
* ---- the IP from its blocks with zv_bias, with the injection points ----
XBIAS ib1 ib2 vdd 0 zv_bias
XOFC1 vin x1 w1o vdd vdd 0 ib1 vcm vcm 0 zv_ofc
VI1   w1 w1o dc 0 ac {vi1}
II1   0 w1 dc 0 ac {ii1}
XLAD1 w1 x1 vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 vdd 0 vddd zv_lad1
XCC   w1 y2 vcm fs vdd 0 vddd zv_cc
XOFC2 y2 x2 w2o vdd vdd 0 ib2 vcm vcm 0 zv_ofc
VI2   vout w2o dc 0 ac {vi2}
II2   0 vout dc 0 ac {ii2}
XLAD2 vout x2 vcm g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 vdd 0 vddd zv_lad2
CW1   w1  0 40f
CWY2  y2  0 40f
.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu
shell rm -f loop_s1_t* loop_s2_t*
* each stage closed with its real load (ladder, Cc into stage 2) on every tap of both
* ladders, the loop bench's codes: stage 1 on taps 0 to 5 (codes 0 to 30) and on tap 5 under
* each of stage 2's taps (31 to 35); stage 2 likewise; benches/post/zvpost.py ofc prints
* pm_deg, the least of the 22 loops, with its stage and code
foreach c 0 6 12 18 24 30 31 32 33 34 35
  alter vcode dc = $c
  * stage 1
  alter vi1 acmag = 1
  ac dec 20 10k 3g
  let tv = -v(w1o)/v(w1)
  let tvr = real(tv)
  let tvi = imag(tv)
  wrdata loop_s1_tv_c$c tvr tvi
  alter vi1 acmag = 0
  alter ii1 acmag = 1
  ac dec 20 10k 3g
  let iin = i(vi1)
  let ti = iin/(1 - iin)
  let tir = real(ti)
  let tii = imag(ti)
  wrdata loop_s1_ti_c$c tir tii
  alter ii1 acmag = 0
  * stage 2
  alter vi2 acmag = 1
  ac dec 20 10k 3g
  let tv = -v(w2o)/v(vout)
  let tvr = real(tv)
  let tvi = imag(tv)
  wrdata loop_s2_tv_c$c tvr tvi
  alter vi2 acmag = 0
  alter ii2 acmag = 1
  ac dec 20 10k 3g
  let iin = i(vi2)
  let ti = iin/(1 - iin)
  let tir = real(ti)
  let tii = imag(ti)
  wrdata loop_s2_ti_c$c tir tii
  alter ii2 acmag = 0
end
.endc
.end
