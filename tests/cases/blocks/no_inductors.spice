* macro whose inductors use a model the block runs do not know
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n lmain=1
LG1   G1  NG1  {lsec*lmain}
XLG1  NG1  G2   other_lloss l={lsec}
.ends vartwa
