* finger check reader's known answer: each 0 V source carries V/R (A)
VD1 dd1 0 1.5
VI1 dd1 d1 0
R1 d1 0 1k
VD2 dd2 0 -2.25
VI2 dd2 d2 0
R2 d2 0 1k
VD3 dd3 0 5
VI3 dd3 d3 0
R3 d3 0 3k
VD4 dd4 0 0.1
VI4 dd4 d4 0
R4 d4 0 1meg
VD5 dd5 0 2
VI5 dd5 d5 0
R5 d5 0 7k
.control
set numdgt=12
op
print i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) > finger_check_known.out
.endc
.end
