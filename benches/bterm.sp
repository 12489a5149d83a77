* bterm.sp    Base-line termination resistance at DC and 5 GHz

.param vdd=2.5

* VBB near its working point, GT 10 mV above it
VBB  vbb 0 {0.36 * vdd}
VGT  gt  0 dc {0.36 * vdd + 10m} ac 1
XDUT gt vbb 0 vartwa_bterm

.control
op
let bterm_dc_ohm = -10m / i(vgt)
print bterm_dc_ohm
ac lin 1 5e9 5e9
let bterm_rf_ohm = real(-1 / i(vgt))
print bterm_rf_ohm
.endc

.end
