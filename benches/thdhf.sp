* Zarvia in-band THD bench: 5 and 10 MHz, code 35, the 1 MHz bench's input, transistors
.param code=35 vin_ac=0 vin_amp=3.565m fin=5meg rcm=10 tone_td=0
.include benches/inc/dut.inc
.include benches/inc/lines.inc
.include ip/ofc.spice
.include ip/lad1.spice
.include ip/lad2.spice
.include ip/cc.spice
.include ip/vga.spice
.control
set num_threads=1
option klu
shell rm -f thdhf_5m thdhf_10m
* the 1 MHz bench's input (0.8 Vpp out at 41 dB); 2 us to settle, then 20 periods; data every
* 0.25 ns and steps of 0.5 ns at most, so that harmonics 2 to 9 (to 90 MHz) are resolved;
* benches/post/zvpost.py thdhf
tran 0.25n 6u 2u 0.5n
linearize v(vout) v(vcm)
let vo = v(vout) - v(vcm)
wrdata thdhf_5m vo
alterparam fin = 10meg
reset
alter vcode dc = 35
tran 0.25n 4u 2u 0.5n
linearize v(vout) v(vcm)
let vo = v(vout) - v(vcm)
wrdata thdhf_10m vo
.endc
.end
