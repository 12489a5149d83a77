* macro with a line inductor that gives no l
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n
XLG1  G1 G2 vartwa_lline l={lsec}
XLG2  G2 G3 vartwa_lline w=10u
XCH   VCC DT vartwa_choke l=15n
.ends vartwa
