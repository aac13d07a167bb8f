* a deck with an unknown subcircuit: ngspice must fail it
V1 a 0 dc 1
X1 a 0 no_such_cell
.control
set num_threads=1
op
wrdata bad_out.txt v(a)
.endc
.end
