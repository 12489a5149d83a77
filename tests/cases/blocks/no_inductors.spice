* macro whose inductors use a model the block runs do not know
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n
XLG1  G1 G2 other_lline l={lsec}
.ends vartwa
