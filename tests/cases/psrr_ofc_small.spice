* a few elements in the extracted OFC's form: one of each path, a shorted dummy, a
* resistor and a MIM capacitor off vdd
.subckt zv_ofc y x w z vdd vss ib tp tn ze
XM1 vdd xcc_nc xcc_nfd xcc_xr sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1
XM2 vdd xcc_dn xcc_sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1
XM3 vdd xcc_vbp xcc_ncs vdd sky130_fd_pr__pfet_g5v0d10v5 w=420 l=4
XM4 xcc_nc xcc_vcp1 xcc_ncs vdd sky130_fd_pr__pfet_g5v0d10v5 w=210 l=1
XM5 xcc_pc tp xcc_tcp vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2
XM6 vss tn xcc_tcp vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2
XM7 g xtia_vcp xtia_gs vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
XM8 vdd xfol_nc w w sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
XM9 vdd xfol_zn z vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1
XM10 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2
XM11 x xcc_nc xcc_dn xcc_xr sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1
X12 ib net_1 vss sky130_fd_pr__res_high_po_0p35 l=53.8
X13 g vss sky130_fd_pr__cap_mim_m3_1 l=17.5 w=17.5
Cw1 vdd xcc_xr 1.5e-13
Cw2 vdd w 2.8e-14
Cw3 g vdd 4.4e-15
Cw4 vdd zc 8e-15
Cw5 vdd vss 2e-12
Cw6 vdd xcc_vbp 2.3e-13
.ends zv_ofc
