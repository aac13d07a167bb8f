* Zarvia start-up bench: the whole IP from both supplies at 0, schematic
.param code=0 vin_ac=0 vin_amp=0 fin=1meg rcm=10
* four runs: vdd ramps in 1 us or 100 us, first (vddd 20 us after vdd is up) or last
* (vddd first): the level shifters must come up defined with vdd up before vddd.
* A fifth run drives vcm first, with vdd and vddd held at 0: the pin's current, no start-up.
.param trise=1u tdd=0 tddd=30u tcm=0
VDD   vdd   0     PWL(0 0 {tdd+1n} 0 {tdd+1n+trise} {vdd})
VDDD  vddd  0     PWL(0 0 {tddd+1n} 0 {tddd+1n+1u} {vddd})
VCMS  vcms  0     PWL(0 0 {tcm+1n} 0 {tcm+1n+trise} {vdd/2})
RCM   vcms  vcm   {rcm}
CCM   vcm   0     100n
VSRC  src   vcm   dc 0
RSRC  src   vin   200
XDUT  vin vout vcm g1_0n g1_1 g1_2 g1_3 g1_4 g1_5 g2_0n g2_1 g2_2 g2_3 g2_4 g2_5 fs vdd 0 vddd
+     zv_vga
RL    vout  vcm   10k
CL    vout  vcm   2p
* tap lines at their reset level (all low: tap 0 of each ladder), as the unpowered or
* resetting logic leaves them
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
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
.include ip/vga.spice
.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu
shell rm -f startup_r1 startup_r2 startup_r3 startup_r4 startup_taps.txt startup_vcm.txt
* run: ramp, vdd start, vddd start, stop
let runs = 4
let r = 1
while r <= runs
  if r = 1
    alterparam trise = 1u
    alterparam tdd = 0
    alterparam tcm = 0
    alterparam tddd = 30u
    let tstop = 60u
  end
  if r = 2
    alterparam trise = 100u
    alterparam tdd = 0
    alterparam tcm = 0
    alterparam tddd = 120u
    let tstop = 160u
  end
  if r = 3
    alterparam trise = 1u
    alterparam tdd = 5u
    alterparam tcm = 5u
    alterparam tddd = 0
    let tstop = 40u
  end
  if r = 4
    alterparam trise = 100u
    alterparam tdd = 5u
    alterparam tcm = 5u
    alterparam tddd = 0
    let tstop = 140u
  end
  reset
  tran 5n $&tstop 0 20n
  * taps conducting when vdd passes 3 V (gn > vdd/2 and gp < vdd/2): ladder, tap, gn, gp;
  * zvpost.py startup gives taps1_on, taps2_on and the worst |count - 1| as tap_err
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad1.xs0.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad1.xs0.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 1 0 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad1.xs1.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad1.xs1.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 1 1 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad1.xs2.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad1.xs2.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 1 2 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad1.xs3.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad1.xs3.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 1 3 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad1.xs4.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad1.xs4.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 1 4 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad1.xs5.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad1.xs5.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 1 5 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad2.xs0.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad2.xs0.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 2 0 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad2.xs1.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad2.xs1.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 2 1 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad2.xs2.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad2.xs2.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 2 2 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad2.xs3.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad2.xs3.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 2 3 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad2.xs4.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad2.xs4.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 2 4 $&gn3 $&gp3" >> startup_taps.txt
  let gn3 = 999
  let gp3 = 999
  meas tran gn3 find v(xdut.xlad2.xs5.xc.gn) when v(vdd)=3 rise=1
  meas tran gp3 find v(xdut.xlad2.xs5.xc.gp) when v(vdd)=3 rise=1
  echo "$&r 2 5 $&gn3 $&gp3" >> startup_taps.txt
  * startup_r<run>: zvpost.py startup gives t_us, the worst of the four runs from vdd at 90%
  * to the bias settled: v(ib1), v(ib2) within 2 mV of final (gm/I ~8 /V: about 2% of
  * current) and the vdd current within 5%, whichever is last; w1_end_v, w2_end_v: |W - vcm|
  * at the end (a ladder without a tap leaves its W at a rail)
  linearize v(vdd) v(xdut.ib1) v(xdut.ib2) i(VDD) v(xdut.w1) v(vout) v(vcm)
  let w1 = v(xdut.w1) - v(vcm)
  let w2 = v(vout) - v(vcm)
  let idd = -i(VDD)
  set rr = "$&r"
  wrdata startup_r$rr v(vdd) v(xdut.ib1) v(xdut.ib2) idd w1 w2
  let r = r + 1
end
* vcm first: vcm up in 1 us behind its 10 ohm while vdd and vddd stay at 0 (they would rise
* at 100 us, after the run). startup_vcm.txt: the pin's current (A) and its voltage, averaged
* over 8 to 9 us; zvpost.py startup gives icm_off_ma and vcm_off_v
alterparam trise = 1u
alterparam tcm = 0
alterparam tdd = 100u
alterparam tddd = 100u
reset
tran 5n 10u 0 20n
meas tran icm avg i(VCMS) from=8u to=9u
meas tran vcmo avg v(vcm) from=8u to=9u
let icm_out = -icm
echo "$&icm_out $&vcmo" > startup_vcm.txt
.endc
.end
