* macro whose main winding is not lmain times its section
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n lmain=0.939
LG1   G1  NG1  {lsec}
XLG1  NG1  G2   vartwa_lloss_skin l={lsec}
.ends vartwa
