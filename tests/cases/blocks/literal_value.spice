* macro with a choke given as a plain value
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n lmain=1
LG1   G1  NG1  {lsec*lmain}
XLG1  NG1  G2   vartwa_lloss l={lsec}
XCH   VCC DT vartwa_choke l=15n
.ends vartwa
