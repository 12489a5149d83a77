* macro with a choke given as a plain value
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n
XLG1  G1 G2 vartwa_lline l={lsec}
XCH   VCC DT vartwa_choke l=15n
.ends vartwa
