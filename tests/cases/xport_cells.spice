* a flat zv_ofc in the extracted form, the devices that the X-port breakdown reads, and a cell beside it
.subckt zv_ofc y x w z vdd vss ib tp tn
XM2 x xcc_nc xcc_dn xcc_xr sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1
XM21 x xcc_pc xcc_dp xcc_xr sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1
XM60 xcc_dn xcc_vcp xcc_sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5
XM61 vdd xcc_dn xcc_sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1
XM62 zc xcc_vcp xcc_sp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5
XM36 xcc_dp xcc_vcn xcc_sn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5
XM4 xcc_sn2 xcc_vcn zc vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5
XM35 vss ibt zc vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2
XM70 g xtia_vb zc vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
XM11 g xtia_vcp xtia_gs vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
XM50 vss g xfol_pa xfol_pa sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5
C1 x vss 1f
.ends zv_ofc

.subckt zv_bias ib1 ib2 vdd vss
R1 ib1 vss 1k
.ends zv_bias
