* macro with a section loss whose main winding ends elsewhere
.subckt vartwa RFIN RFOUT VCC VSS
+ lsec=0.4n lmain=1
LG1   G1  NG1  {lsec*lmain}
XLG1  NX1  G2   vartwa_lloss l={lsec}
.ends vartwa
