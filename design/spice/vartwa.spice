* ------------------------------------------------------------------------------
* vartwa.spice    VARTWA distributed amplifier macro
* ------------------------------------------------------------------------------

* wire selects the drawn wiring's sheet and via resistances: 0 the kit's
* typical values, 1 its high values (slow corner).
.subckt vartwa RFIN RFOUT VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP
+ lsec=0.4n lendg=0.40n lendd=0.42n lchoke=15n wire=0

* ---------------------------------------------------------------- drawn wiring
* Worked out from the drawn geometry by layout/vartwa_core.tcl (lines
* "tap:", "ground:" and "supply:" of its log), typical and high.
.param rtapg  = {1.402 + wire * (2.422 - 1.402)}
.param rtapd  = {0.864 + wire * (1.696 - 0.864)}
.param rtapgt = {1.019 + wire * (1.944 - 1.019)}
.param rtapdt = {0.852 + wire * (1.749 - 0.852)}
.param rgnd   = {0.0105 + wire * (0.0187 - 0.0105)}
.param rvcc   = {0.1115 + wire * (0.2303 - 0.1115)}
.param ltapg  = 4.7p
.param ltapd  = 23.3p
.param ltapgt = 12.5p
.param ltapdt = 2.2p

* ---------------------------------------------------------------- core
XCORE RFIN RFOUT G0 G1C G2C G3C G4C G5C G6C GTC DTC D1C D2C D3C D4C D5C D6C DOUT
+     VCCC VSSC IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP vartwa_core

* ---------------------------------------------------------------- taps
* From each line node to its core pin. G0 and DOUT land on a DC block's
* plate strip, which is joined to the plate all along, so they carry none.
XTG1  G1 G1C vartwa_tap l={ltapg}  r={rtapg}
XTG2  G2 G2C vartwa_tap l={ltapg}  r={rtapg}
XTG3  G3 G3C vartwa_tap l={ltapg}  r={rtapg}
XTG4  G4 G4C vartwa_tap l={ltapg}  r={rtapg}
XTG5  G5 G5C vartwa_tap l={ltapg}  r={rtapg}
XTG6  G6 G6C vartwa_tap l={ltapg}  r={rtapg}
XTGT  GT GTC vartwa_tap l={ltapgt} r={rtapgt}
XTDT  DT DTC vartwa_tap l={ltapdt} r={rtapdt}
XTD1  D1 D1C vartwa_tap l={ltapd}  r={rtapd}
XTD2  D2 D2C vartwa_tap l={ltapd}  r={rtapd}
XTD3  D3 D3C vartwa_tap l={ltapd}  r={rtapd}
XTD4  D4 D4C vartwa_tap l={ltapd}  r={rtapd}
XTD5  D5 D5C vartwa_tap l={ltapd}  r={rtapd}
XTD6  D6 D6C vartwa_tap l={ltapd}  r={rtapd}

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
