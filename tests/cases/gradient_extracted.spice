* the same devices in the schematic's net names
.subckt zv_ofc y x vdd vss
X0 xcc_pcs xcc_ibf vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 vss xcc_ibf xcc_pcs vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 xcc_nas xcc_ibf vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 xcc_nra xcc_ibf vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 xcc_ncs xcc_vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X5 xcc_pas xcc_vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X6 xcc_prs xcc_vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X7 xcc_ibf vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
