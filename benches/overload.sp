* Zarvia overload bench: five cycles of 1 MHz far above full scale, then a quiet input, fs low
* the source (dut.inc's VSRC, 200 ohm) is given a PWL burst in .control; at t = 0 it is at 0
.param code=0 vin_ac=0 vin_amp=0 fin=1meg rcm=10 tone_td=0
.include benches/inc/dut.inc
.include benches/inc/lines.inc
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
.include ip/vga.spice
.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu
shell rm -f ovl_sched.txt ovl_c0p ovl_c0m ovl_c35p ovl_c35m
* full scale is 0.8 Vpp at the output: an input peak of 0.4 V / 10^((6 + code)/20). Code 0
* gets 5 times that (1.0 V peak), code 35 28 times (0.1 V peak). Burst from 0.5 us to 5.5 us,
* 40 points a cycle; then 14.5 us quiet. Each code twice, the burst starting upward (p) and
* downward (m): Cc's ripple over the last half cycle is left on it with the sign of that half,
* beside the mean of W1's uneven clipping, so the two cases bound where a burst may stop.
* ovl_sched.txt: code, sign, burst start, burst end, peak; ovl_cCODE[pm] on the 2 ns
* grid: vin, vout and W1, each less vcm; benches/post/zvpost.py overload
let tb0 = 0.5u
let npc = 40
let ncyc = 5
let npt = npc*ncyc + 1
save v(vin) v(vcm) v(vout) v(xdut.w1)
* cases 0..3: c0p c0m c35p c35m (code, sign of the first half cycle)
foreach k 0 1 2 3
  if $k = 0
    set cv = 0
    set nm = ovl_c0p
    let sg = 1
  end
  if $k = 1
    set nm = ovl_c0m
    let sg = -1
  end
  if $k = 2
    set cv = 35
    set nm = ovl_c35p
    let sg = 1
  end
  if $k = 3
    set nm = ovl_c35m
    let sg = -1
  end
  let cvv = $cv
  let amp = (5 + 23*cvv/35)*0.4/10^((6 + cvv)/20)
  let pw = vector(2*npt + 2)
  let pw[0] = 0
  let pw[1] = 0
  let i = 0
  while i < npt
    let pw[2*i + 2] = tb0 + i/(npc*1meg)
    let pw[2*i + 3] = sg*amp*sin(2*pi*i/npc)
    let i = i + 1
  end
  let pw[2*npt + 1] = 0
  let tb1 = tb0 + ncyc/1meg
  echo "$cv $&sg $&tb0 $&tb1 $&amp" >> ovl_sched.txt
  alter vcode dc = $cv
  alter @vsrc[pwl] = pw
  tran 2n 20u 0 2n
  linearize v(vin) v(vcm) v(vout) v(xdut.w1)
  let vi = v(vin) - v(vcm)
  let vo = v(vout) - v(vcm)
  let w1 = v(xdut.w1) - v(vcm)
  wrdata $nm vi vo w1
  destroy all
end
.endc
.end
