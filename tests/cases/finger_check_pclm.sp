* a BSIM4 model whose channel-length modulation coefficient is negative: the parameter check's
* fatal error, which the finger check records as a form's error; its ngspice log (ngspice -b of this deck) is finger_check_pclm_out.txt
.model nn nmos level=54 version=4.5 pclm=-0.5
VG1 g1 0 1.5
VD1 dd1 0 2
VI1 dd1 d1 0
M1 d1 g1 0 0 nn w=20u l=0.5u nf=4
.control
set numdgt=12
op
print i(vi1) > finger_check_pclm.out
.endc
.end
