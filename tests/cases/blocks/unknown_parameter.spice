* macro with an inductor set from a parameter it does not define
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n lmain=1
LG1   G1  NG1  {lsec*lmain}
XLG1  NG1  G2   vartwa_lloss l={lsec}
LG2   G2  NG2  {lgate*lmain}
XLG2  NG2  G3   vartwa_lloss l={lgate}
.ends vartwa
