* zv_ofc: operational floating conveyor, zv_ccii + zv_tia + zv_cfol (the drawn cell)
* ib: 25 uA in; tp, tn: zv_ccii's x - y correction (tied together where unused); ze: z on
* with vdd, off with vss (z then open)

.subckt zv_ofc y x w z vdd vss ib tp tn ze
XCC   y x zc vdd vss ib tp tn ibt ibo zv_ccii
XTIA  zc g vdd vss ibt zv_tia
XFOL  g w z vdd vss ibo ze zv_cfol
.ends zv_ofc
