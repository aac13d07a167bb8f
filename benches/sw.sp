* Zarvia tap switch bench (zv_sw, zv_sw0): Ron, timing, idle current, supply order, C at a

* gear: trapezoidal integration rings in the capacitor currents for about 100 ns after an
* edge and reads as tens of uA of supply current
.options method=gear

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* ---- 1. static Ron: 100 uA into b, back to a through the closed gate ----
* lines en/enn: 1 kohm from sources at {vddd}, 0.1 ns edges; a and b at {vdd}/2
vlr lrx 0 {vddd}
rlr lrx lr 1k
vral ral 0 {vdd/2}
* the large cell, wn=400 wp=880, is the stage-1 36 dB tap
xrl ral rbl lr vdd 0 vddd zv_sw wn=400 wp=880
irl ral rbl 100u
rrl rbl ral 10meg
vras ras 0 {vdd/2}
* the small cell
xrs ras rbs lr vdd 0 vddd zv_sw wn=10 wp=22
irs ras rbs 100u
rrs rbs ras 10meg

* ---- 2. timing and idle current: three large cells, a and b at {vdd}/2, no current
* through the gate; E1 200 ns (A on, B off), E2 400 ns (B on, C = zv_sw0 off), E3 600 ns
* (C on, A off); each cell's own vdd and vddd ammeters ----
vla lax 0 pwl(0 0 200n 0 200.1n {vddd} 600n {vddd} 600.1n 0)
rla lax la 1k
vlb lbx 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 400n 0 400.1n {vddd})
rlb lbx lb 1k
vlc lcx 0 pwl(0 0 400n 0 400.1n {vddd} 600n {vddd} 600.1n 0)
rlc lcx lc 1k
vta ta 0 {vdd/2}
vtb tb 0 {vdd/2}
vma vdd vdda 0
vmb vdd vddb 0
vmc vdd vddc 0
vna vddd vddda 0
vnb vddd vdddb 0
vnc vddd vdddc 0
xta ta tb la vdda 0 vddda zv_sw wn=400 wp=880
xtb ta tb lb vddb 0 vdddb zv_sw wn=400 wp=880
xtc ta tb lc vddc 0 vdddc zv_sw0 wn=400 wp=880

* ---- 3. supplies: each cell's a at vdd/2 of its own ramped supply, 10 kohm from b to
* ground ----
* u1: vdd in 1 us with vddd at 0, vddd at 30 us; lines low
vu1 u1 0 pwl(0 0 2u 0 3u {vdd})
vd1 d1 0 pwl(0 0 30u 0 31u {vddd})
eu1 au1 0 u1 0 0.5
xu1s au1 bu1s z1 u1 0 d1 zv_sw wn=400 wp=880
xu1z au1 bu1z z1 u1 0 d1 zv_sw0 wn=400 wp=880
ru1s bu1s 0 10k
ru1z bu1z 0 10k
* u2: the same with a 100 us vdd ramp, vddd at 150 us
vu2 u2 0 pwl(0 0 2u 0 102u {vdd})
vd2 d2 0 pwl(0 0 150u 0 151u {vddd})
eu2 au2 0 u2 0 0.5
xu2s au2 bu2s z1 u2 0 d2 zv_sw wn=400 wp=880
xu2z au2 bu2z z1 u2 0 d2 zv_sw0 wn=400 wp=880
ru2s bu2s 0 10k
ru2z bu2z 0 10k
* the low line: 1 kohm to a source at 0
vz1 z1x 0 0
rz1 z1x z1 1k
* u3: vddd first, vdd in 1 us at 10 us; one pair with lines low, one with lines high
vd3 d3 0 pwl(0 0 2u 0 3u {vddd})
vu3 u3 0 pwl(0 0 10u 0 11u {vdd})
eu3 au3 0 u3 0 0.5
rh3 d3 h3 1k
xu3s au3 bu3s z1 u3 0 d3 zv_sw wn=400 wp=880
xu3z au3 bu3z z1 u3 0 d3 zv_sw0 wn=400 wp=880
xu3t au3 bu3t h3 u3 0 d3 zv_sw wn=400 wp=880
xu3y au3 bu3y h3 u3 0 d3 zv_sw0 wn=400 wp=880
ru3s bu3s 0 10k
ru3z bu3z 0 10k
ru3t bu3t 0 10k
ru3y bu3y 0 10k
* u4: vddd first, vdd in 100 us from 10 us
vd4 d4 0 pwl(0 0 2u 0 3u {vddd})
vu4 u4 0 pwl(0 0 10u 0 110u {vdd})
eu4 au4 0 u4 0 0.5
rh4 d4 h4 1k
xu4s au4 bu4s z1 u4 0 d4 zv_sw wn=400 wp=880
xu4z au4 bu4z z1 u4 0 d4 zv_sw0 wn=400 wp=880
xu4t au4 bu4t h4 u4 0 d4 zv_sw wn=400 wp=880
xu4y au4 bu4y h4 u4 0 d4 zv_sw0 wn=400 wp=880
ru4s bu4s 0 10k
ru4z bu4z 0 10k
ru4t bu4t 0 10k
ru4y bu4y 0 10k
* u5: vdd up at 2 us, vddd at 5 us; lines high at 20 us (zv_sw on, zv_sw0 off); vddd and
* the lines fall together at 60 us (vdd stays); vddd back at 120 us with the lines low
vu5 u5 0 pwl(0 0 2u 0 3u {vdd})
vd5 d5 0 pwl(0 0 5u 0 6u {vddd} 60u {vddd} 61u 0 120u 0 121u {vddd})
vl5 l5x 0 pwl(0 0 20u 0 20.0001u {vddd} 60u {vddd} 61u 0)
rl5 l5x l5 1k
eu5 au5 0 u5 0 0.5
xu5s au5 bu5s l5 u5 0 d5 zv_sw wn=400 wp=880
xu5z au5 bu5z l5 u5 0 d5 zv_sw0 wn=400 wp=880
ru5s bu5s 0 10k
ru5z bu5z 0 10k

* ---- 4. capacitance at a, b held (AC ground), large cell on and off ----
vca ca 0 dc {vdd/2} ac 1
vcb cb 0 {vdd/2}
xcn ca cb lr vdd 0 vddd zv_sw wn=400 wp=880
vco co 0 dc {vdd/2} ac 1
vcob cob 0 {vdd/2}
vz0 z0 0 0
xcf co cob z0 vdd 0 vddd zv_sw wn=400 wp=880

.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu

* ---- 4. AC at 10 MHz: cap_a_ff, cap_a_off_ff; ron_ac_ohm = 1/Re(Y) at a, a check that the
* operating point has the cell on ----
ac lin 1 10meg 10meg
let ycn = -i(vca)
let yco = -i(vco)
let cap_on = imag(ycn)/(2*pi*10e6)*1e15
let cap_off = imag(yco)/(2*pi*10e6)*1e15
let ron_ac = 1/real(ycn)
let cap_a = cap_on
let cap_a_off = cap_off
let ron_ac0 = ron_ac
echo "cap_a_ff = $&cap_a"
echo "cap_a_off_ff = $&cap_a_off"
echo "ron_ac_ohm = $&ron_ac0"

* ---- 1, 2: static Ron, timing, idle currents ----
save v(vddd) v(la) v(lb) v(lc) v(ral) v(rbl) v(ras) v(rbs)
+ i(vma) i(vmb) i(vmc) i(vna) i(vnb) i(vnc)
+ @m.xta.xc.xtn.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xta.xc.xtp.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.xtb.xc.xtn.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xtb.xc.xtp.msky130_fd_pr__pfet_g5v0d10v5[gds]
+ @m.xtc.xc.xtn.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xtc.xc.xtp.msky130_fd_pr__pfet_g5v0d10v5[gds]
* Ron(t) = 1/(gds NMOS + gds PMOS) read from the devices, without the gate-drive
* displacement currents; gds leaves out ~0.2 ohm of diffusion on the large cell, so each
* threshold is taken against the cell's own gds reading
tran 5p 800n 0 50p
let rta = 1/(@m.xta.xc.xtn.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xta.xc.xtp.msky130_fd_pr__pfet_g5v0d10v5[gds])
let rtb = 1/(@m.xtb.xc.xtn.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xtb.xc.xtp.msky130_fd_pr__pfet_g5v0d10v5[gds])
let rtc = 1/(@m.xtc.xc.xtn.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xtc.xc.xtp.msky130_fd_pr__pfet_g5v0d10v5[gds])
meas tran vl find v(vddd) at=100n > /dev/null
let vh = vl/2
* static Ron, settled: ron_ohm, ron_small_ohm = (v(b) - v(a))/100 uA
meas tran val find v(ral) at=790n > /dev/null
meas tran vbl find v(rbl) at=790n > /dev/null
meas tran vas find v(ras) at=790n > /dev/null
meas tran vbs find v(rbs) at=790n > /dev/null
let ron = (vbl - val)/100u
let ron_small = (vbs - vas)/100u
* settled on values of each timing cell
meas tran ra_on find rta at=590n > /dev/null
meas tran rb_on find rtb at=190n > /dev/null
meas tran rc_on find rtc at=390n > /dev/null
let ra2 = 2*ra_on
let rb2 = 2*rb_on
let rc2 = 2*rc_on
let ra100 = 100*ra_on
let rb100 = 100*rb_on
let rc100 = 100*rc_on
* ton: line 50% to Ron < 2x its settled on value; toff: line 50% to Ron > 100x it;
* ton_ns, toff_ns, overlap_ns at E1 (zv_sw pair), overlap_min_ns, overlap_max_ns over
* E1..E3, ton_sw0_ns at E3, toff_sw0_ns at E2
* E1: A on (zv_sw), B off (zv_sw)
meas tran e1a when v(la)=vh rise=1 > /dev/null
meas tran e1b when v(lb)=vh fall=1 > /dev/null
meas tran t1a when rta=ra2 fall=1 from=200n to=400n > /dev/null
meas tran t1b when rtb=rb100 rise=1 from=200n to=400n > /dev/null
* E2: B on (zv_sw), C off (zv_sw0)
meas tran e2b when v(lb)=vh rise=1 > /dev/null
meas tran e2c when v(lc)=vh rise=1 > /dev/null
meas tran t2b when rtb=rb2 fall=1 from=400n to=600n > /dev/null
meas tran t2c when rtc=rc100 rise=1 from=400n to=600n > /dev/null
* E3: C on (zv_sw0), A off (zv_sw)
meas tran e3c when v(lc)=vh fall=1 > /dev/null
meas tran e3a when v(la)=vh fall=1 > /dev/null
meas tran t3c when rtc=rc2 fall=1 from=600n to=800n > /dev/null
meas tran t3a when rta=ra100 rise=1 from=600n to=800n > /dev/null
let ton = (t1a - e1a)*1e9
let toff = (t1b - e1b)*1e9
let ov1 = toff - ton
let ton0 = (t3c - e3c)*1e9
let toff0 = (t2c - e2c)*1e9
let ov2 = toff0 - (t2b - e2b)*1e9
let ov3 = (t3a - e3a)*1e9 - ton0
let ovmin = ov1
let ovmax = ov1
if ov2 < ovmin
  let ovmin = ov2
end
if ov3 < ovmin
  let ovmin = ov3
end
if ov2 > ovmax
  let ovmax = ov2
end
if ov3 > ovmax
  let ovmax = ov3
end
* idle currents idd_na, iddd_na: last 50 ns of each 200 ns window (each cell on and off),
* worst magnitude; a failed .meas leaves the 1 A preset, so it cannot pass for small
let idd = 0
let iddd = 0
foreach s vma vmb vmc
  let iw1 = 1
  let iw2 = 1
  let iw3 = 1
  let iw4 = 1
  meas tran iw1 avg i($s) from=150n to=200n > /dev/null
  meas tran iw2 avg i($s) from=350n to=400n > /dev/null
  meas tran iw3 avg i($s) from=550n to=600n > /dev/null
  meas tran iw4 avg i($s) from=750n to=800n > /dev/null
  let idd = max(idd, max(abs(iw1), max(abs(iw2), max(abs(iw3), abs(iw4)))))
end
foreach s vna vnb vnc
  let iw1 = 1
  let iw2 = 1
  let iw3 = 1
  let iw4 = 1
  meas tran iw1 avg i($s) from=150n to=200n > /dev/null
  meas tran iw2 avg i($s) from=350n to=400n > /dev/null
  meas tran iw3 avg i($s) from=550n to=600n > /dev/null
  meas tran iw4 avg i($s) from=750n to=800n > /dev/null
  let iddd = max(iddd, max(abs(iw1), max(abs(iw2), max(abs(iw3), abs(iw4)))))
end
let idd_na = idd*1e9
let iddd_na = iddd*1e9
echo "ron_ohm = $&ron"
echo "ron_small_ohm = $&ron_small"
echo "ton_ns = $&ton"
echo "toff_ns = $&toff"
echo "overlap_ns = $&ov1"
echo "overlap_min_ns = $&ovmin"
echo "overlap_max_ns = $&ovmax"
echo "ton_sw0_ns = $&ton0"
echo "toff_sw0_ns = $&toff0"
echo "idd_na = $&idd_na"
echo "iddd_na = $&iddd_na"

* ---- 3: supplies: off_at_vddd0 (1: zv_sw off, zv_sw0 on after both ramps),
* supply_order_ok (1: every order ends as commanded), hold_after_vddd_loss (1: last state
* held with vddd at 0) ----
save v(au1) v(bu1s) v(bu1z) v(au2) v(bu2s) v(bu2z)
+ v(au3) v(bu3s) v(bu3z) v(bu3t) v(bu3y) v(au4) v(bu4s) v(bu4z) v(bu4t) v(bu4y)
+ v(au5) v(bu5s) v(bu5z)
tran 20n 200u 0 200n
* a cell is on if v(b) > 0.9 v(a) and off if v(b) < 0.1 v(a)
let pu = 1
let ord = 1
let hold = 1
* u1 at 25 us (vddd still 0) and at 50 us (vddd up, lines low)
meas tran a1p find v(au1) at=25u > /dev/null
meas tran s1p find v(bu1s) at=25u > /dev/null
meas tran z1p find v(bu1z) at=25u > /dev/null
if (s1p > 0.1*a1p) | (z1p < 0.9*a1p)
  let pu = 0
end
meas tran a1o find v(au1) at=50u > /dev/null
meas tran s1o find v(bu1s) at=50u > /dev/null
meas tran z1o find v(bu1z) at=50u > /dev/null
if (s1o > 0.1*a1o) | (z1o < 0.9*a1o)
  let ord = 0
end
* u2 at 140 us (vddd still 0) and at 180 us
meas tran a2p find v(au2) at=140u > /dev/null
meas tran s2p find v(bu2s) at=140u > /dev/null
meas tran z2p find v(bu2z) at=140u > /dev/null
if (s2p > 0.1*a2p) | (z2p < 0.9*a2p)
  let pu = 0
end
meas tran a2o find v(au2) at=180u > /dev/null
meas tran s2o find v(bu2s) at=180u > /dev/null
meas tran z2o find v(bu2z) at=180u > /dev/null
if (s2o > 0.1*a2o) | (z2o < 0.9*a2o)
  let ord = 0
end
* u3 at 30 us, u4 at 180 us: lines low: zv_sw off, zv_sw0 on; lines high: the reverse
meas tran a3o find v(au3) at=30u > /dev/null
meas tran s3o find v(bu3s) at=30u > /dev/null
meas tran z3o find v(bu3z) at=30u > /dev/null
meas tran t3o find v(bu3t) at=30u > /dev/null
meas tran y3o find v(bu3y) at=30u > /dev/null
if (s3o > 0.1*a3o) | (z3o < 0.9*a3o) | (t3o < 0.9*a3o) | (y3o > 0.1*a3o)
  let ord = 0
end
meas tran a4o find v(au4) at=180u > /dev/null
meas tran s4o find v(bu4s) at=180u > /dev/null
meas tran z4o find v(bu4z) at=180u > /dev/null
meas tran t4o find v(bu4t) at=180u > /dev/null
meas tran y4o find v(bu4y) at=180u > /dev/null
if (s4o > 0.1*a4o) | (z4o < 0.9*a4o) | (t4o < 0.9*a4o) | (y4o > 0.1*a4o)
  let ord = 0
end
* u5: commanded at 50 us, held at 100 us with vddd at 0, lines low at 150 us
meas tran a5c find v(au5) at=50u > /dev/null
meas tran s5c find v(bu5s) at=50u > /dev/null
meas tran z5c find v(bu5z) at=50u > /dev/null
if (s5c < 0.9*a5c) | (z5c > 0.1*a5c)
  let ord = 0
end
meas tran a5h find v(au5) at=100u > /dev/null
meas tran s5h find v(bu5s) at=100u > /dev/null
meas tran z5h find v(bu5z) at=100u > /dev/null
if (s5h < 0.9*a5h) | (z5h > 0.1*a5h)
  let hold = 0
end
meas tran a5r find v(au5) at=150u > /dev/null
meas tran s5r find v(bu5s) at=150u > /dev/null
meas tran z5r find v(bu5z) at=150u > /dev/null
if (s5r > 0.1*a5r) | (z5r < 0.9*a5r)
  let ord = 0
end
echo "off_at_vddd0 = $&pu"
echo "supply_order_ok = $&ord"
echo "hold_after_vddd_loss = $&hold"
.endc
.end
