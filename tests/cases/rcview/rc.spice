* vartwa_core, a small stand-in for a resistance extraction
.subckt vartwa_core G1 D1 GT VCC VSS
X1 xc1_e__emitter48xt0 VSS__label20xt53 VSS__label20xt48 rppd l=0.975u w=20u b=0 postsim=1
X2 xc1_bi__w_1t0 G1__label3xt0 VSS__label20xt48 rppd l=1.2u w=10u b=0 postsim=1
XC1_XQ1 xc1_mid xc1_bi xc1_e VSS npn13g2 nx=8
XBG_Q emitter_ xbg_b emitter_ VSS npn13g2 nx=1
Rw0 xc1_e xc1_e__emitter48xt0 1.5
Rw1 VSS__label20xt53 VSS__label20xn1 2
Rw2 VSS__label20xt53 VSS__label20xn1 2
Rw3 VSS__label20xn1 VSS 1
Rw4 VSS__label20xt48 VSS 250000
Rw5 VSS__label20xt48 VSS__label20xt53 300
Rw6 G1 G1__label3xt0 0.5
Rw7 emitter_ emitter___emitter13xt0 9.25
Rw8 GT GT__label9xt0 40
Rw9 D1 D1__label21xt1 0.25
Rfloat0 net_1 0 1e15
C1 VSS xc1_e 1e-15
.ends vartwa_core
