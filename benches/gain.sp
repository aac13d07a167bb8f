* Zarvia gain bench: AC gain at 1 MHz on all 36 codes, schematic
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
* gain_codes.txt: code, gain dB with vcm behind 10 ohm and 50 ohm (a current on vcm would
* move the gain); w1_dc.txt: code, W1 - vcm at codes 30 to 35 (stage 1's systematic offset
* x 63 would take W1 to a rail); vout_dc.txt: code, vout - vcm on every code (the cell's
* X-port current times Zf); benches/post/zvpost.py gain: gain_error, step_error, output_dc.
* keepopinfo keeps each ac's operating point as a plot (the one before the ac's), so the
* DC figures cost no run of their own
option keepopinfo
shell rm -f gain_codes.txt w1_dc.txt vout_dc.txt
let k = 0
while k < 36
  alter vcode dc = $&k
  alter rcm = 10
  ac lin 1 1meg 1meg
  let g10 = db(v(vout) - v(vcm))
  set s10 = "$&g10"
  setplot previous
  let vodc = v(vout) - v(vcm)
  echo "$&k $&vodc" >> vout_dc.txt
  if k >= 30
    let w1 = v(xdut.w1) - v(vcm)
    echo "$&k $&w1" >> w1_dc.txt
  end
  alter rcm = 50
  ac lin 1 1meg 1meg
  let g50 = db(v(vout) - v(vcm))
  echo "$&k $s10 $&g50" >> gain_codes.txt
  let k = k + 1
end
.endc
.end
