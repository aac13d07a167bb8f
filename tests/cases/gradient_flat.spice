* Magic's own net names: two fingers of XMNSC, one finger of each other source and reference
.subckt flat
X0 a_1# a_2# vs vs sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 vs a_2# a_1# vs sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 a_3# a_2# vs vs sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 a_4# a_2# vs vs sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 a_5# a_6# vd vd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X5 a_7# a_6# vd vd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X6 a_8# a_6# vd vd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X7 a_2# vs sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
