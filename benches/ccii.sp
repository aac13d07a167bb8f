* Zarvia zv_ccii block bench (design-review finding DR8): Y-to-X gain beta and its THD with
* 0.45 Vpp at 1 MHz (what the stage-2 input follower carries outside its loop), X-port
* resistance rx at 1 MHz and 100 MHz, x - y at vdd/2, schematic. y is driven from vdd/2, z
* is held at 1.1 V (zv_tia's input level), x carries 1 pF (a switch) and no DC load; ib is
* 25 uA from an ideal source, so this bench shows the cell apart from zv_bias's spread.
* Writes ccii_tran.txt (t, x - vdd/2); benches/post/zvpost.py ccii adds thd_db.
VDD  vdd 0 {vdd}
VY   y   0 dc {vdd/2} ac 1 sin({vdd/2} 0.225 1meg)
IB   vdd ib 25u
VZ   z   0 1.1
IX   0   x dc 0 ac 0
CX   x   0 1p
XDUT y x z vdd 0 ib zv_ccii
.control
set num_threads=1
shell rm -f ccii_tran.txt
op
let vos = abs(v(x) - v(y))*1000
let idd = -i(VDD)*1000
let iz = abs(i(VZ))*1e6
echo "vos_mv = $&vos"
echo "idd_ma = $&idd"
echo "iz_ua = $&iz"
ac lin 1 1meg 1meg
let b = mag(v(x))
echo "beta = $&b"
alter vy acmag = 0
alter ix acmag = 1
ac dec 10 1meg 100meg
let zx = mag(v(x))
let rx1 = zx[0]
let rx100 = zx[length(zx)-1]
echo "rx_ohm = $&rx1"
echo "rx100_ohm = $&rx100"
tran 1n 6u 1.9u 2n
linearize v(x) v(vdd)
let xo = v(x) - v(vdd)/2
wrdata ccii_tran.txt xo
.endc
.end
