* macro with a section given whole, without a coupled main winding
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n
XLG1  G1 G2 vartwa_lline_skin l={lsec}
.ends vartwa
