* cell.sp    Gain cell bias, transconductance and node capacitances

.param vdd=2.5

* The collector sits 0.2 V below the supply, the mean drop of choke and line.
VB   b    0 dc 0.9 ac 1
VC   c    0 dc {vdd - 0.2} ac 0
VCAS vcas 0 {vdd / 2 + 0.85}
XDUT b c vcas 0 vartwa_cell

.control
* base voltage for the nominal cell current
dc vb 0.7 1.2 1m
let icoll = -i(vc)
meas dc cell_vbb_v find v(b) when icoll=3.37m
alter vb dc = $&cell_vbb_v

* forward transfer and input
ac lin 1 10e9 10e9
let cell_gm_ms = abs(i(vc)) * 1e3
let cell_cin_ff = imag(-i(vb)) / (2 * pi * 10e9) * 1e15
print cell_gm_ms cell_cin_ff
* output
alter vb acmag = 0
alter vc acmag = 1
ac lin 1 10e9 10e9
let cell_cout_ff = imag(-i(vc)) / (2 * pi * 10e9) * 1e15
print cell_cout_ff
.endc

.end
