* a deck as signoff writes it: the top, one subcircuit inline, the rest in cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include cells.spice
VDD vdd 0 5
XTOP in out vdd drv
.subckt drv a y vdd
XINV a mid vdd inv
XINV2 mid y vdd inv wn=2
.ends
