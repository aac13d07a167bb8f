* Zarvia bandwidth bench: AC response of the whole IP at codes 35 and 0
.param code=35 vin_ac=1 vin_amp=0 fin=1meg rcm=10 tone_td=0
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
* bw_c35.txt, bw_c0.txt: f, gain dB, f, phase deg; zvpost.py bw takes -3 dB from the 1 MHz
* gain: upper points (bw_41db, bw_ratio, bw_41db_stretch), coupling corner (hp_corner)
shell rm -f bw_c35.txt bw_c0.txt
alter vcode dc = 35
ac dec 40 1k 1g
let gdb = db(v(vout) - v(vcm))
let gph = 180/pi*cph(v(vout) - v(vcm))
wrdata bw_c35.txt gdb gph
alter vcode dc = 0
ac dec 40 1k 1g
let gdb = db(v(vout) - v(vcm))
let gph = 180/pi*cph(v(vout) - v(vcm))
wrdata bw_c0.txt gdb gph
.endc
.end
