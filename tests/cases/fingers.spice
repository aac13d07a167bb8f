* five fingers of one device (two drawn the other way round, one narrower),
* a device of another gate, a resistor and a parasitic capacitor
.subckt t a b g g2 vss
X1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=10 l=1
X2 b g a vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=3 w=10 l=1
X3 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=10 l=1
X4 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=3 as=2
+ ps=4 w=10 l=1
X5 a g b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=5 l=1
X6 a g2 b vss sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=10 l=1
X7 a b vss sky130_fd_pr__res_high_po_0p35 l=53.8
C0 a vss 1.5f
.ends t
