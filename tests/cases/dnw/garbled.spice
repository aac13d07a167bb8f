* an element this check does not know
.subckt cell a vss
L1 a vss 1n
.ends
