* a deck as signoff writes it; its absolute kit include, made up, is left unread
.include /nokit/libs.tech/combined/corners/tt.spice
.include cells.spice
VDD vdd 0 5
XTOP in out vdd drv
.subckt drv a y vdd
XINV a mid vdd inv
XINV2 mid y vdd inv wn=2
.ends
