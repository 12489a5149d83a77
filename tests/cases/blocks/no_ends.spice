* macro that is never closed
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n lmain=1
LG1   G1  NG1  {lsec*lmain}
XLG1  NG1  G2   vartwa_lloss l={lsec}
