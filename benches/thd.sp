* Zarvia THD bench: 1 MHz at 0.8 Vpp out, transient on the transistors
.param code=35 vin_ac=0 vin_amp=3.565m fin=1meg rcm=10 tone_td=0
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
shell rm -f thd_out.txt thd_vos_c*
* code 35, no offset (thd_db); harmonics 2 to 9 over 4 to 12 us, data every 1 ns;
* benches/post/zvpost.py thd
tran 1n 12u 3.9u 2n
linearize v(vout) v(vcm) v(xdut.w1)
let vo = v(vout) - v(vcm)
let w1 = v(xdut.w1) - v(vcm)
wrdata thd_out.txt vo w1
* then codes 30 and 35 with a stage-1 input offset of +-3 sigma, 4.81 mV (thd_vos_db, the
* worst of four): sigma 1.604 mV, the offset row's largest over the five corners (ss_hot; its
* 30 fixed-seed samples, extracted cell, 1c29baf). Code 30 takes 0.4 V / 10^(36/20) = 6.33 mV at the source.
* Cases 0..3: c30p c30m c35p c35m (code, sign); reset rereads vos and vin_amp, puts vcode
* back and clears vectors, so the code is a shell variable set after it
foreach k 0 1 2 3
  if $k = 0
    alterparam vin_amp = 6.33m
    alterparam vos = 4.81m
    set cv = 30
    set nm = thd_vos_c30p
  end
  if $k = 1
    alterparam vos = -4.81m
    set nm = thd_vos_c30m
  end
  if $k = 2
    alterparam vin_amp = 3.565m
    alterparam vos = 4.81m
    set cv = 35
    set nm = thd_vos_c35p
  end
  if $k = 3
    alterparam vos = -4.81m
    set nm = thd_vos_c35m
  end
  reset
  alter vcode dc = $cv
  tran 1n 12u 3.9u 2n
  linearize v(vout) v(vcm)
  let vo = v(vout) - v(vcm)
  wrdata $nm vo
end
.endc
.end
