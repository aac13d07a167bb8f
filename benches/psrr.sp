* Zarvia supply rejection bench: vdd and the input to vout, codes 35 and 0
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
* vcm's source stays DC only (behind 10 ohm and 100 nF, as dut.inc holds it) and vddd quiet;
* at each code two sweeps at the same operating point: vdd at 1 V AC with the source at rest, then
* the source at 1 V AC with vdd quiet. psrr_vdd_cCODE, psrr_sig_cCODE: f, re, f, im of
* v(vout) - v(vcm); zvpost.py psrr takes vdd to vout and the input-referred rejection
* 10 kHz to 100 MHz: past 50 MHz to a decade's end, where ngspice keeps 40 points a decade
* with 100 kHz, 1 MHz and 10 MHz on points (a stop between decades spreads them)
shell rm -f psrr_vdd_c35 psrr_sig_c35 psrr_vdd_c0 psrr_sig_c0
save vout vcm
foreach c 35 0
  alter vcode dc = $c
  alter vsrc acmag = 0
  alter vdd acmag = 1
  ac dec 40 10k 100meg
  let hr = real(v(vout) - v(vcm))
  let hi = imag(v(vout) - v(vcm))
  wrdata psrr_vdd_c$c hr hi
  alter vdd acmag = 0
  alter vsrc acmag = 1
  ac dec 40 10k 100meg
  let hr = real(v(vout) - v(vcm))
  let hi = imag(v(vout) - v(vcm))
  wrdata psrr_sig_c$c hr hi
end
.endc
.end
