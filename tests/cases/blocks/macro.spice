* ------------------------------------------------------------------------------
* macro.spice    A macro of the product's form with fixed section values
* ------------------------------------------------------------------------------

.subckt vartwa RFIN RFOUT VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP
+ lsec=0.4n lendg=0.40n lendd=0.42n lchoke=15n

* ---------------------------------------------------------------- core
XCORE RFIN RFOUT G0 G1 G2 G3 G4 G5 G6 GT DT D1 D2 D3 D4 D5 D6 DOUT
+     VCCC VSSC IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP vartwa_core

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
* The extraction gives the core's wires no resistance where they reach an
* HBT, so the shared ground and the supply entry are carried here, as worked
* out by layout/vartwa_core.tcl from the drawn geometry.
RGND  VSSC VSS  0.0194
RVCC  VCC  VCCC 0.1325

.ends vartwa
