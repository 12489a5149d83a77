* macro that is never closed
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n
XLG1  G1 G2 vartwa_lline l={lsec}
