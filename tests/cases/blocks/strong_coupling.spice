* macro with a K line that couples by more than 1
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n lmain=0.939
LG1   G1  NG1  {lsec*lmain}
XLG1  NG1  G2   vartwa_lloss l={lsec}
LG2   G2  NG2  {lsec*lmain}
XLG2  NG2  G3   vartwa_lloss l={lsec}
KG1G2 LG1 LG2 {0.95/lmain}
.ends vartwa
