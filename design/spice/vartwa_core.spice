* ------------------------------------------------------------------------------
* vartwa_core.spice    Drawn core of the VARTWA macro
* ------------------------------------------------------------------------------

.subckt vartwa_core RFIN RFOUT G0 G1 G2 G3 G4 G5 G6 GT DT D1 D2 D3 D4 D5 D6 DOUT
+ VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP

* ---------------------------------------------------------------- port DC blocks
XCIN  RFIN  G0   vartwa_dcblock
XCOUT RFOUT DOUT vartwa_dcblock

* ---------------------------------------------------------------- gain cells
XC1   G1 D1 VCAS VSS vartwa_cell
XC2   G2 D2 VCAS VSS vartwa_cell
XC3   G3 D3 VCAS VSS vartwa_cell
XC4   G4 D4 VCAS VSS vartwa_cell
XC5   G5 D5 VCAS VSS vartwa_cell
XC6   G6 D6 VCAS VSS vartwa_cell

* ---------------------------------------------------------------- line ends
XBT   GT VBB VSS      vartwa_bterm
XCT   DT VSS          vartwa_cterm
XDMP  D6 DOUT VSS     vartwa_damp

* ---------------------------------------------------------------- bias, trim and replica
XBG   VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP VBB VCAS vartwa_biasgen

.ends vartwa_core
