* Zarvia power bench: quiescent power from vdd and vddd, averaged over 1 us of a transient
.param code=35 vin_ac=0 vin_amp=0 fin=1meg rcm=10 tone_td=0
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
shell rm -f power.txt
* codes 0, 7, ..., 35 select every tap of both ladders (c1 = c2 = 0 ... 5): with no signal
* only the switch that is on changes with the code, and switches draw no static current;
* power.txt: code, vdd W, vddd W; zvpost.py power takes the code that draws most
foreach c 0 7 14 21 28 35
  alter vcode dc = $c
  * a transient: an operating point can leave latches undecided
  tran 2n 2u
  meas tran idd avg i(VDD) from=1u to=2u
  meas tran iddd avg i(VDDD) from=1u to=2u
  let pdd = -idd * v(vdd)[0]
  let pddd = -iddd * v(vddd)[0]
  echo "$c $&pdd $&pddd" >> power.txt
end
.endc
.end
