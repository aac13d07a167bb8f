* Zarvia all-code bench: AC response of the whole IP at each of the 36 codes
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
option klu
* ac_cN: f, gain dB, f, phase deg, on the bw bench's sweep (ngspice's points depend on the
* start), so that codes 35 and 0 give the bw bench's figures; zvpost.py allcodes
shell rm -f ac_c* allcodes.csv
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  alter vcode dc = $c
  ac dec 40 1k 1g
  let gdb = db(v(vout) - v(vcm))
  let gph = 180/pi*cph(v(vout) - v(vcm))
  wrdata ac_c$c gdb gph
end
.endc
.end
