* Zarvia bench harness: static tap lines for a code (0..35 = 6..41 dB)
* code: node voltage set by `alter vcode dc = N` (start: .param code), decoded as the logic
* does: c1 = code/6, c2 = code%6, tap 0 active low
VCODE code 0 {code}
BG10 s10 0 V = floor(v(code)/6) == 0 ? 0 : v(vddd)
BG11 s11 0 V = floor(v(code)/6) == 1 ? v(vddd) : 0
BG12 s12 0 V = floor(v(code)/6) == 2 ? v(vddd) : 0
BG13 s13 0 V = floor(v(code)/6) == 3 ? v(vddd) : 0
BG14 s14 0 V = floor(v(code)/6) == 4 ? v(vddd) : 0
BG15 s15 0 V = floor(v(code)/6) == 5 ? v(vddd) : 0
BG20 s20 0 V = v(code) - 6*floor(v(code)/6) == 0 ? 0 : v(vddd)
BG21 s21 0 V = v(code) - 6*floor(v(code)/6) == 1 ? v(vddd) : 0
BG22 s22 0 V = v(code) - 6*floor(v(code)/6) == 2 ? v(vddd) : 0
BG23 s23 0 V = v(code) - 6*floor(v(code)/6) == 3 ? v(vddd) : 0
BG24 s24 0 V = v(code) - 6*floor(v(code)/6) == 4 ? v(vddd) : 0
BG25 s25 0 V = v(code) - 6*floor(v(code)/6) == 5 ? v(vddd) : 0
* fs held low (only the logic closes it)
VFS  sfs 0 0
* each line at vddd levels through 1 kohm
RG10 s10 g1_0n 1k
RG11 s11 g1_1  1k
RG12 s12 g1_2  1k
RG13 s13 g1_3  1k
RG14 s14 g1_4  1k
RG15 s15 g1_5  1k
RG20 s20 g2_0n 1k
RG21 s21 g2_1  1k
RG22 s22 g2_2  1k
RG23 s23 g2_3  1k
RG24 s24 g2_4  1k
RG25 s25 g2_5  1k
RFS  sfs fs    1k
