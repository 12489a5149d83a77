* macro with a default parameter that is not a number
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4nH lchoke=fifteen
XLG1  G1 G2 vartwa_lline l={lsec}
XCH   VCC DT vartwa_choke l={lchoke}
.ends vartwa
