* ------------------------------------------------------------------------------
* vartwa.spice    VARTWA distributed amplifier macro
* ------------------------------------------------------------------------------

.subckt vartwa RFIN RFOUT VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP
+ lsec=0.4n lchoke=15n

* ---------------------------------------------------------------- port DC blocks
XCIN  RFIN  G0    vartwa_dcblock
XCOUT RFOUT DOUT    vartwa_dcblock

* ---------------------------------------------------------------- base line
XLG0  G0 G1 vartwa_lline l={lsec/2}
XLG1  G1 G2 vartwa_lline l={lsec}
XLG2  G2 G3 vartwa_lline l={lsec}
XLG3  G3 G4 vartwa_lline l={lsec}
XLG4  G4 G5 vartwa_lline l={lsec}
XLG5  G5 G6 vartwa_lline l={lsec}
XLG6  G6 GT vartwa_lline l={lsec/2}
XBT   GT VBB VSSW vartwa_bterm

* ---------------------------------------------------------------- gain cells
XC1   G1 D1 VCAS VSSW vartwa_cell
XC2   G2 D2 VCAS VSSW vartwa_cell
XC3   G3 D3 VCAS VSSW vartwa_cell
XC4   G4 D4 VCAS VSSW vartwa_cell
XC5   G5 D5 VCAS VSSW vartwa_cell
XC6   G6 D6 VCAS VSSW vartwa_cell

* ---------------------------------------------------------------- collector line
XCH   VCC DT vartwa_choke l={lchoke}
XCT   DT VSSW vartwa_cterm
XLD0  DT D1 vartwa_lline l={lsec/2}
XLD1  D1 D2 vartwa_lline l={lsec}
XLD2  D2 D3 vartwa_lline l={lsec}
XLD3  D3 D4 vartwa_lline l={lsec}
XLD4  D4 D5 vartwa_lline l={lsec}
XLD5  D5 D6 vartwa_lline l={lsec}
XLD6  D6 DOUT vartwa_lline l={lsec/2}

* ---------------------------------------------------------------- bias, trim and replica
XBIAS VCC VSSW IREF ISUM VBB VCAS vartwa_bias
XDAC  IREF ISUM TRIM3 TRIM2 TRIM1 TRIM0 VSSW vartwa_dac
XREP  VCC VSSW VBB VCAS TEST IREP vartwa_replica

* ---------------------------------------------------------------- estimated wire loads
* Lumped loads that stand in for wiring until the macro is extracted: the shared
* ground bus from the cells to the VSS port, and on each line node 4 fF for the
* cell strap plus the gain cell's own wiring (13 fF on the base and 17 fF on the
* collector, taken from the drawn cell's extraction).
CWG1 G1 VSS 17f
CWD1 D1 VSS 21f
CWG2 G2 VSS 17f
CWD2 D2 VSS 21f
CWG3 G3 VSS 17f
CWD3 D3 VSS 21f
CWG4 G4 VSS 17f
CWD4 D4 VSS 21f
CWG5 G5 VSS 17f
CWD5 D5 VSS 21f
CWG6 G6 VSS 17f
CWD6 D6 VSS 21f
RWSS  VSSW VSS 0.1

.ends vartwa
