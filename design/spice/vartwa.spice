* ------------------------------------------------------------------------------
* vartwa.spice    VARTWA distributed amplifier macro
* ------------------------------------------------------------------------------

.subckt vartwa RFIN RFOUT VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP
+ lsec=0.4n lendg=0.36n lendd=0.34n lchoke=15n

* ---------------------------------------------------------------- core
XCORE RFIN RFOUT G0 G1 G2 G3 G4 G5 G6 GT DT D1 D2 D3 D4 D5 D6 DOUT
+     VCC  VSSC IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP vartwa_core

* ---------------------------------------------------------------- base line
* The end sections are longer than half a section because each absorbs the
* DC block's bottom plate at its port node.
XLG0  G0 G1 vartwa_lline l={lendg}
XLG1  G1 G2 vartwa_lline l={lsec}
XLG2  G2 G3 vartwa_lline l={lsec}
XLG3  G3 G4 vartwa_lline l={lsec}
XLG4  G4 G5 vartwa_lline l={lsec}
XLG5  G5 G6 vartwa_lline l={lsec}
XLG6  G6 GT vartwa_lline l={lsec/2}

* ---------------------------------------------------------------- collector line
XCH   VCC DT vartwa_choke l={lchoke}
XLD0  DT D1 vartwa_lline l={lsec/2}
XLD1  D1 D2 vartwa_lline l={lsec}
XLD2  D2 D3 vartwa_lline l={lsec}
XLD3  D3 D4 vartwa_lline l={lsec}
XLD4  D4 D5 vartwa_lline l={lsec}
XLD5  D5 D6 vartwa_lline l={lsec}
XLD6  D6 DOUT vartwa_lline l={lendd}

* ---------------------------------------------------------------- supply and ground wiring
RWSS  VSSC VSS  0.1

* ---------------------------------------------------------------- estimated loads
* Estimated, not extracted: on each line node 4 fF for the cell strap plus the
* gain cell's own wiring (13 fF on the base and 17 fF on the collector, from the
* drawn cell's extraction), and the DC blocks' Metal5 bottom plates on the line
* side, about 7 aF/um2 over 15,200 um2 plus their edge.
CWG1  G1   VSS 17f
CWD1  D1   VSS 21f
CWG2  G2   VSS 17f
CWD2  D2   VSS 21f
CWG3  G3   VSS 17f
CWD3  D3   VSS 21f
CWG4  G4   VSS 17f
CWD4  D4   VSS 21f
CWG5  G5   VSS 17f
CWD5  D5   VSS 21f
CWG6  G6   VSS 17f
CWD6  D6   VSS 21f
CPG0  G0   VSS 120f
CPDO  DOUT VSS 120f

.ends vartwa
