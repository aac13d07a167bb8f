* Zarvia zv_ccii block bench: beta and its THD, rx at 1 and 100 MHz, x - y, schematic
VDD  vdd 0 {vdd}
* y at vdd/2, 0.45 Vpp at 1 MHz: what the stage-2 input follower carries outside its loop
VY   y   0 dc {vdd/2} ac 1 sin({vdd/2} 0.225 1meg)
* ideal 25 uA: the cell apart from zv_bias's spread
IB   vdd ib 25u
* z held at zv_tia's input level
VZ   z   0 1.1
* x: AC current probe, no DC load; 1 pF of a switch
IX   0   x dc 0 ac 0
CX   x   0 1p
VTP  tp  0 {vdd/2}
VTN  tn  0 {vdd/2}
.include ip/ccii.spice
XDUT y x z vdd 0 ib tp tn ibt ibo zv_ccii
* zv_tia's and zv_cfol's diodes on the two bias copies
XDT  ibt ibt 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XDO  ibo ibo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.control
set num_threads=1
* KLU solves the same circuit about a quarter faster than Sparse 1.3 on the extracted cell
option klu
shell rm -f ccii_tran.txt
op
let vos = abs(v(x) - v(y))*1000
let idd = -i(VDD)*1000
let iz = abs(i(VZ))*1e6
echo "vos_mv = $&vos"
echo "idd_ma = $&idd"
echo "iz_ua = $&iz"
* correction port fully steered: tp - tn = +-1 V moves x - y by the port's range
let vmid = v(tn)
let vhi = vmid + 1
let vlo = vmid - 1
* shell variables: each op starts a new plot, where these vectors are gone
set svhi = $&vhi
set svlo = $&vlo
set svmid = $&vmid
alter vtp dc = $svhi
op
let xhi = (v(x) - v(y))*1000
echo "port_up_mv = $&xhi"
alter vtp dc = $svlo
op
let xlo = (v(x) - v(y))*1000
echo "port_down_mv = $&xlo"
alter vtp dc = $svmid
op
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
* ccii_tran.txt: t, x - vdd/2; benches/post/zvpost.py ccii adds thd_db
tran 1n 6u 1.9u 2n
linearize v(x) v(vdd)
let xo = v(x) - v(vdd)/2
wrdata ccii_tran.txt xo
.endc
.end
