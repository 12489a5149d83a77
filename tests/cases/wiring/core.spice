* vartwa_core, a small stand-in for the flat extraction
.subckt vartwa_core RFIN RFOUT G0 G1 G2 G3 G4 G5 G6 GT DT D1 D2 D3 D4 D5 D6 DOUT VCC VSS
X0 xc1_cb xc1_cbd cap_cmim l=20u w=20u
X1 xc1_bi G1 VSS rppd l=1.2u w=10u b=0
X2 xc1_cb vcas VSS rppd l=1.59u w=1u b=0
X3 xc1_cbd VSS VSS rsil l=0.5u w=5u b=0
X71 xc1_e xc1_pk cap_cmim l=15.8u w=18.5u
X81 xc1_pk VSS VSS rppd l=0.5u w=12u b=0
X4 xc1_e VSS VSS rppd l=0.975u w=20u b=0
XC1_XQ1 xc1_mid xc1_bi xc1_e VSS npn13g2 nx=8
XC1_XQ2 D1 xc1_cb xc1_mid VSS npn13g2 nx=8
X61 D1 VSS cap_cmim l=8.66u w=8.66u
Cw1 VSS xc1_cbd 4.28569e-14
X5 xc2_cb xc2_cbd cap_cmim l=20u w=20u
X6 xc2_bi G2 VSS rppd l=1.2u w=10u b=0
X7 xc2_cb vcas VSS rppd l=1.59u w=1u b=0
X8 xc2_cbd VSS VSS rsil l=0.5u w=5u b=0
X72 xc2_e xc2_pk cap_cmim l=15.8u w=18.5u
X82 xc2_pk VSS VSS rppd l=0.5u w=12u b=0
X9 xc2_e VSS VSS rppd l=0.975u w=20u b=0
XC2_XQ1 xc2_mid xc2_bi xc2_e VSS npn13g2 nx=8
XC2_XQ2 D2 xc2_cb xc2_mid VSS npn13g2 nx=8
X62 D2 VSS cap_cmim l=8.66u w=8.66u
Cw2 VSS xc2_cbd 4.28569e-14
X10 xc3_cb xc3_cbd cap_cmim l=20u w=20u
X11 xc3_bi G3 VSS rppd l=1.2u w=10u b=0
X12 xc3_cb vcas VSS rppd l=1.59u w=1u b=0
X13 xc3_cbd VSS VSS rsil l=0.5u w=5u b=0
X73 xc3_e xc3_pk cap_cmim l=15.8u w=18.5u
X83 xc3_pk VSS VSS rppd l=0.5u w=12u b=0
X14 xc3_e VSS VSS rppd l=0.975u w=20u b=0
XC3_XQ1 xc3_mid xc3_bi xc3_e VSS npn13g2 nx=8
XC3_XQ2 D3 xc3_cb xc3_mid VSS npn13g2 nx=8
X63 D3 VSS cap_cmim l=8.66u w=8.66u
Cw3 VSS xc3_cbd 4.28569e-14
X15 xc4_cb xc4_cbd cap_cmim l=20u w=20u
X16 xc4_bi G4 VSS rppd l=1.2u w=10u b=0
X17 xc4_cb vcas VSS rppd l=1.59u w=1u b=0
X18 xc4_cbd VSS VSS rsil l=0.5u w=5u b=0
X74 xc4_e xc4_pk cap_cmim l=15.8u w=18.5u
X84 xc4_pk VSS VSS rppd l=0.5u w=12u b=0
X19 xc4_e VSS VSS rppd l=0.975u w=20u b=0
XC4_XQ1 xc4_mid xc4_bi xc4_e VSS npn13g2 nx=8
XC4_XQ2 D4 xc4_cb xc4_mid VSS npn13g2 nx=8
X64 D4 VSS cap_cmim l=8.66u w=8.66u
Cw4 VSS xc4_cbd 4.28569e-14
X20 xc5_cb xc5_cbd cap_cmim l=20u w=20u
X21 xc5_bi G5 VSS rppd l=1.2u w=10u b=0
X22 xc5_cb vcas VSS rppd l=1.59u w=1u b=0
X23 xc5_cbd VSS VSS rsil l=0.5u w=5u b=0
X75 xc5_e xc5_pk cap_cmim l=15.8u w=18.5u
X85 xc5_pk VSS VSS rppd l=0.5u w=12u b=0
X24 xc5_e VSS VSS rppd l=0.975u w=20u b=0
XC5_XQ1 xc5_mid xc5_bi xc5_e VSS npn13g2 nx=8
XC5_XQ2 D5 xc5_cb xc5_mid VSS npn13g2 nx=8
X65 D5 VSS cap_cmim l=8.66u w=8.66u
Cw5 VSS xc5_cbd 4.28569e-14
X25 xc6_cb xc6_cbd cap_cmim l=20u w=20u
X26 xc6_bi G6 VSS rppd l=1.2u w=10u b=0
X27 xc6_cb vcas VSS rppd l=1.59u w=1u b=0
X28 xc6_cbd VSS VSS rsil l=0.5u w=5u b=0
X76 xc6_e xc6_pk cap_cmim l=15.8u w=18.5u
X86 xc6_pk VSS VSS rppd l=0.5u w=12u b=0
X29 xc6_e VSS VSS rppd l=0.975u w=20u b=0
XC6_XQ1 xc6_mid xc6_bi xc6_e VSS npn13g2 nx=8
XC6_XQ2 D6 xc6_cb xc6_mid VSS npn13g2 nx=8
X66 D6 VSS cap_cmim l=8.66u w=8.66u
Cw6 VSS xc6_cbd 4.28569e-14
X90 emitter VSS VSS rppd l=0.975u w=2.5u b=0
X91 VSS emitter_ VSS rppd l=0.975u w=2.5u b=0
X92 emitter__ VSS VSS rppd l=0.975u w=2.5u b=0
X93 VSS emitter___ VSS rppd l=0.975u w=2.5u b=0
X94 emitter____ VSS VSS rppd l=0.975u w=2.5u b=0
X95 VSS emitter_____ VSS rppd l=0.975u w=2.5u b=0
X96 emitter______ VSS VSS rppd l=0.975u w=2.5u b=0
X97 VSS emitter_______ VSS rppd l=0.975u w=2.5u b=0
XBG_XBIAS_XQD1 xbg_d1 xbg_d1 emitter VSS npn13g2 nx=1
Rfloat0 net_1 0 1e15
.ends vartwa_core
