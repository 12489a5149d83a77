* core.sp    Quiescent currents of the drawn core at the nominal trim code

.param vdd=2.5 iref=100u

* DC paths of the lines: the base taps join through the line inductors, the
* collector taps reach the supply through the choke.
VCC   vcc   0 {vdd}
VCH   vcc   dt 0
VD1   dt    d1 0
VD2   dt    d2 0
VD3   dt    d3 0
VD4   dt    d4 0
VD5   dt    d5 0
VD6   dt    d6 0
VDO   dt    dout 0
RG0   g0 g1 1m
RG1   g1 g2 1m
RG2   g2 g3 1m
RG3   g3 g4 1m
RG4   g4 g5 1m
RG5   g5 g6 1m
RG6   g6 gt 1m
IIREF vcc   iref {iref}
VT3   trim3 0 0
VT2   trim2 0 {vdd}
VT1   trim1 0 {vdd}
VT0   trim0 0 {vdd}
VTEST test  0 0
VIREP irep  0 2.5
RIN   rfin  0 50
ROUT  rfout 0 50

XDUT rfin rfout g0 g1 g2 g3 g4 g5 g6 gt dt d1 d2 d3 d4 d5 d6 dout vcc 0 iref
+ trim3 trim2 trim1 trim0 test irep vartwa_core

.control
option method=gear
tran 1n 4u 0 5n
meas tran cells_a avg i(vch) from=3u to=4u
meas tran supply_a avg i(vcc) from=3u to=4u
let core_cells_ma = cells_a * 1e3
let core_bias_ma = -supply_a * 1e3 - core_cells_ma
print core_cells_ma core_bias_ma
.endc

.end
