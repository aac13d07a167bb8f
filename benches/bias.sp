* bias: block bench of zv_bias: start-up on 1 us and 100 us ramps, currents, gm*R

* copy a: vdd 0 -> {vdd} in 1 us; each output into an OFC input diode (nfet 10/2) through
* a 0 V ammeter
vdda vdda 0 pwl(0 0 1u {vdd})
xa ia1 ia2 vdda 0 zv_bias
vma1 ia1 da1 0
vma2 ia2 da2 0
xla1 da1 da1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xla2 da2 da2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* copy b: the same on a 100 us ramp
vddb vddb 0 pwl(0 0 100u {vdd})
xb ib1 ib2 vddb 0 zv_bias
vmb1 ib1 db1 0
vmb2 ib2 db2 0
xlb1 db1 db1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlb2 db2 db2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* copy c: constant {vdd}, ib1 on a swept source for the output compliance
vddc vddc 0 {vdd}
xc ic1 ic2 vddc 0 zv_bias
vpin ic1 0 1.2
vmc2 ic2 dc2 0
xlc2 dc2 dc2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu
save vdda vddb i(vma1) i(vma2) i(vmb1) i(vdda) xa.s2 i(vpin)
save @m.xa.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @r.xa.xr.rbody[i]
save @m.xa.xmsu3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xa.xms.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2n 150u 0 20n

* final values at the end of the run (50 us after the slow ramp ends): ib1_ua, ib2_ua of
* copy a; imatch_pct, systematic |ib1 - ib2| in % of ib1
let n = length(time) - 1
let ia1 = i(vma1)
let ia2 = i(vma2)
let ib1 = i(vmb1)
let ifa = ia1[n]
let ifb = ib1[n]
let ib1u = ifa*1e6
let ib2u = ia2[n]*1e6
echo "ib1_ua = $&ib1u"
echo "ib2_ua = $&ib2u"
let mt = 100*abs(ia1[n] - ia2[n])/ia1[n]
echo "imatch_pct = $&mt"

* t_us: worst of both ramps, vdd at 90% to I(ib1) within 5% of its final value for good;
* a failed meas leaves the value it had before: preset it
let started = 1
if ifa < 1e-6
  echo "bias did not start on the 1 us ramp: I(ib1) = $&ib1u uA at the end"
  let started = 0
end
let ifbu = ifb*1e6
if ifb < 1e-6
  echo "bias did not start on the 100 us ramp: I(ib1) = $&ifbu uA at the end"
  let started = 0
end
let vdf = vdda[n]
let vt90 = 0.9*vdf
let ea = abs(ia1/ifa - 1)
let eb = abs(ib1/ifb - 1)
let t90a_s = -1
let t90b_s = -1
let tla_s = -1
let tlb_s = -1
meas tran t90a_s when v(vdda)=$&vt90 cross=1
meas tran t90b_s when v(vddb)=$&vt90 cross=1
meas tran tla_s when ea=0.05 cross=last
meas tran tlb_s when eb=0.05 cross=last
if started = 1
  if t90a_s < 0
    echo "1 us ramp: vdd never reached 90%"
    let started = 0
  end
  if t90b_s < 0
    echo "100 us ramp: vdd never reached 90%"
    let started = 0
  end
  if tla_s < 0
    echo "1 us ramp: I(ib1) never crossed its 5% band"
    let started = 0
  end
  if tlb_s < 0
    echo "100 us ramp: I(ib1) never crossed its 5% band"
    let started = 0
  end
end
if started = 1
  let ta = tla_s - t90a_s
  let tb = tlb_s - t90b_s
  if ta < 0
    let ta = 0
  end
  if tb < 0
    let tb = 0
  end
  let tau = ta*1e6
  let tbu = tb*1e6
  echo "1 us ramp: $&tau us, 100 us ramp: $&tbu us from vdd at 90% to I(ib1) within 5%"
  let tw = tau
  if tbu > tau
    let tw = tbu
  end
  echo "t_us = $&tw"
else
  echo "no start-up time printed: the bias did not start on every ramp"
end

* after start-up: idd_ua (copy a), isu_ua (pull-up current left), ims_na (injector xms
* current left)
let idd = -i(vdda)
let iddu = idd[n]*1e6
echo "idd_ua = $&iddu"
let isu = @m.xa.xmsu3.msky130_fd_pr__pfet_g5v0d10v5[id]
let isuu = abs(isu[n])*1e6
echo "isu_ua = $&isuu"
let ims = @m.xa.xms.msky130_fd_pr__nfet_g5v0d10v5[id]
let imsn = abs(ims[n])*1e9
echo "ims_na = $&imsn"

* gm*R of the beta multiplier: gm of the unit nfet xmn1, R as V/I of the resistor
let gm = @m.xa.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let ir = @r.xa.xr.rbody[i]
let vr = v(xa.s2)
let rr = vr[n]/abs(ir[n])
let gmr = gm[n]*rr
let rk = rr/1e3
echo "resistor: $&rk kohm"
echo "gm_r = $&gmr"

* output compliance: I(ib1) of copy c over a pin voltage of 0.8 to 2.2 V
dc vpin 0.8 2.2 0.05
let ic = i(vpin)
let icm = mean(ic)
let icomp = 100*(vecmax(ic) - vecmin(ic))/icm
echo "icomp_pct = $&icomp"
.endc
.end
