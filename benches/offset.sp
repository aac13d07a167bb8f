* Zarvia offset bench: one mismatch sample of the schematic's operating point a run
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
* stage 1 at 36 dB (code 35); offset_w1.txt: W1 - vcm, all of stage 1's mismatch, mirrors
* included; benches/post/zvpost.py offset refers it to the input over the tap ratio 64
* (offset_sigma: 30 fixed-seed samples at tt)
shell rm -f offset_w1.txt
op
let w1 = v(xdut.w1) - v(vcm)
echo "35 $&w1" > offset_w1.txt
.endc
.end
