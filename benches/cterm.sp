* cterm.sp    Collector-line termination, series R and C

.param vdd=2.5

VDT  dt 0 dc {vdd} ac 1
XDUT dt 0 vartwa_cterm

.control
ac lin 1 5e9 5e9
let cterm_rf_ohm = real(-1 / i(vdt))
print cterm_rf_ohm
ac lin 1 100e6 100e6
let cterm_c_pf = -1e12 / (2 * pi * 100e6 * imag(-1 / i(vdt)))
print cterm_c_pf
.endc

.end
