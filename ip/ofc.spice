* zv_ofc: operational floating conveyor = zv_ccii + zv_tia + zv_cfol (the cell to be drawn).
* Wire loads are estimates for a compact cell (about 0.2 fF/um of metal) on the nodes whose
* poles set the loop's phase margin; they go once the cell is drawn and extracted.

.subckt zv_ofc y x w z vdd vss ib
XCC   y x zc vdd vss ib zv_ccii
XTIA  zc g vdd vss ib zv_tia
XFOL  g w z vdd vss ib zv_cfol
* wire-load estimates: x and w run across the cell (~150 um), zc and g ~100 um
CWx   x   vss 30f
CWzc  zc  vss 20f
CWg   g   vss 20f
CWw   w   vss 30f
.ends zv_ofc
