* Zarvia gradient deck: stage 1's x - y and W1 - vcm at code 35, operating point only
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
* stage 1's OFC: y is vin (no DC current through the 200 ohm source), x is x1; stage 2's:
* y2 and x2. runs/gradient.py writes the cell's netlist with each MOS's current factor set
* by its drawn position and reads these lines.
op
let xy1 = (v(xdut.x1) - v(vin))*1000
let w1 = (v(xdut.w1) - v(vcm))*1000
let xy2 = (v(xdut.x2) - v(xdut.y2))*1000
echo "xy1_mv = $&xy1"
echo "w1_mv = $&w1"
echo "xy2_mv = $&xy2"
.endc
.end
