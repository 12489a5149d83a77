* biasgen.sp    Replica current of the bias side over trim codes

.param vdd=2.5 iref=100u b3=0 b2=1 b1=1 b0=1

VCC   vcc   0 {vdd}
IIREF vcc   iref {iref}
VT3   trim3 0 {b3*vdd}
VT2   trim2 0 {b2*vdd}
VT1   trim1 0 {b1*vdd}
VT0   trim0 0 {b0*vdd}
VTEST test  0 {vdd}
VIREP irep  0 2.5

XDUT vcc 0 iref trim3 trim2 trim1 trim0 test irep vbb vcas vartwa_biasgen

.control
let reading = vector(5)
op
let reading[0] = -i(virep)
let reading[3] = v(vbb)
let reading[4] = v(vcas)
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
op
let reading[1] = -i(virep)
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let reading[2] = -i(virep)
let biasgen_irep_ma = reading[0] * 1e3
let biasgen_span_low = reading[1] / reading[0]
let biasgen_span_high = reading[2] / reading[0]
let biasgen_vbb_v = reading[3]
let biasgen_vcas_v = reading[4]
print biasgen_irep_ma biasgen_span_low biasgen_span_high biasgen_vbb_v biasgen_vcas_v
.endc

.end
