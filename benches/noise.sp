* Zarvia noise bench: .noise of the whole IP at code 35 (41 dB), a small-signal estimate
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
* Sparse 1.3 (ngspice's default here): its noise analysis does not run with option klu
* v(vout) - v(vcm) referred to the 200 ohm source at 1 MHz (noise, stretch row); the 200 ohm
* gives 1.8 nV/rtHz. The kit's fully-on nfet_g5v0d10v5 gives negative thermal noise, so the
* switches' share is not trusted here: the 36 dB tap's 5.3 ohm switch, in series with X,
* adds sqrt(4kT * 5.3 ohm) = 0.3 nV/rtHz at the input, by hand
noise v(vout,vcm) vsrc lin 1 1meg 1meg
let vn = inoise_spectrum*1e9
let von = onoise_spectrum*1e9
echo "vn_nv = $&vn"
echo "out_nv = $&von"
.endc
.end
