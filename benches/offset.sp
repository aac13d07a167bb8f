* Zarvia offset bench: stage 1 at 36 dB (code 35), operating point of the schematic; one
* mismatch sample a run (row offset_sigma, 30 fixed-seed samples at tt). Prints the
* sample's W1 - vcm (design-review finding DR7) and its offset referred to the stage-1
* input, W1 - vcm over the tap ratio 64, through benches/post/zvpost.py offset.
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
shell rm -f offset_w1.txt
op
let w1 = v(xdut.w1) - v(vcm)
echo "35 $&w1" > offset_w1.txt
.endc
.end
