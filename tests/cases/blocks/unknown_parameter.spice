* macro with an inductor set from a parameter it does not define
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n
XLG1  G1 G2 vartwa_lline l={lsec}
XLG2  G2 G3 vartwa_lline l={lgate}
.ends vartwa
