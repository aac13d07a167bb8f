* a cell whose well net w1 only capacitors touch
.subckt cell a b vdd vss
X0 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
C0 w1 vdd 1.2e-15
C1 w1 vss 3.4e-15
C2 a vss 1e-15
.ends
