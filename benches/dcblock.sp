* dcblock.sp    Port DC block capacitance at 1 GHz

.param vdd=2.5

VA  a 0 dc {vdd} ac 1
XDUT a 0 vartwa_dcblock

.control
ac lin 1 1e9 1e9
let dcblock_pf = -imag(i(va)) / (2 * pi * 1e9) * 1e12
print dcblock_pf
.endc

.end
