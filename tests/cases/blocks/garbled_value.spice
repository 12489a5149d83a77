* macro with a default parameter that is not a number
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4nH lchoke=fifteen lmain=1
LG1   G1  NG1  {lsec*lmain}
XLG1  NG1  G2   vartwa_lloss l={lsec}
XCH   VCC DT vartwa_choke l={lchoke}
.ends vartwa
