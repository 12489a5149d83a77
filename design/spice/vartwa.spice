* ------------------------------------------------------------------------------
* vartwa.spice    VARTWA distributed amplifier macro
* ------------------------------------------------------------------------------

* wire selects the drawn wiring's sheet and via resistances: 0 the kit's
* typical set, 1 its high set (slow corner), 2 its low set (fast corner).
.subckt vartwa RFIN RFOUT VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP
+ lsec=0.46n lendg=0.40n lendd=0.42n lchoke=15n wire=0

* ---------------------------------------------------------------- drawn wiring
* Worked out from the drawn geometry by layout/vartwa_core.tcl (lines
* "tap:", "ground:" and "supply:" of its log). The gain cells' own paths
* are added to the extraction by vartwa/wiring.py.
.param rtapgt = {wire == 1 ? 4.462  : wire == 2 ? 1.252  : 2.219}
.param rtapdt = {wire == 1 ? 4.267  : wire == 2 ? 1.113  : 2.052}
.param rgnd   = {wire == 1 ? 0.0219 : wire == 2 ? 0.0069 : 0.0121}
.param rvcc   = {wire == 1 ? 0.3644 : wire == 2 ? 0.0933 : 0.1777}
.param ltapgt = 14.7p
.param ltapdt = 4.5p

* ---------------------------------------------------------------- core
XCORE RFIN RFOUT G0 G1 G2 G3 G4 G5 G6 GTC DTC D1 D2 D3 D4 D5 D6 DOUT
+     VCCC VSSC IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP vartwa_core

* ---------------------------------------------------------------- termination taps
* A cell's pin lands on its padding capacitor's plate, and G0 and DOUT on a
* DC block's plate strip joined to the plate all along, so only the
* terminations carry a tap between the line node and the core's pin.
XTGT  GT GTC vartwa_tap l={ltapgt} r={rtapgt}
XTDT  DT DTC vartwa_tap l={ltapdt} r={rtapdt}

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

* ---------------------------------------------------------------- supply and ground
RGND  VSSC VSS  {rgnd}
RVCC  VCC  VCCC {rvcc}

.ends vartwa
