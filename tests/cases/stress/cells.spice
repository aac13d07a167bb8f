* the inverter: one NMOS of the 5 V kind, one PMOS, one 1.8 V device that is left out
.subckt inv a y vdd wn=1
XMN y a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5
XMP y a vdd vdd
+ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XML y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
