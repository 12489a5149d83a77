* dac.sp    Trim DAC transfer over codes 0 to 15

* vdd and iref come from the corner alone, so a corner without iref stops the run.
.param b3=0 b2=0 b1=0 b0=0

VCC   vcc   0 {vdd}
IIREF vcc   iref {iref}
VT3   trim3 0 {b3*vdd}
VT2   trim2 0 {b2*vdd}
VT1   trim1 0 {b1*vdd}
VT0   trim0 0 {b0*vdd}
VSUM  isumb isumd 0

XBIAS vcc 0 iref isumb vbb vcas vartwa_bias
XDAC  iref isumd trim3 trim2 trim1 trim0 0 vartwa_dac

.control
let current = vector(16)
let code = 0
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alterparam b3=$b3
        alterparam b2=$b2
        alterparam b1=$b1
        alterparam b0=$b0
        reset
        op
        let current[code] = i(vsum)
        let code = code + 1
      end
    end
  end
end
let nominal = current[7]
let steps = (current[1,15] - current[0,14]) / nominal
let dac_span_low = current[0] / nominal
let dac_span_high = current[15] / nominal
let dac_step_max = maximum(steps)
let dac_step_min = minimum(steps)
let dac_monotonic = dac_step_min gt 0
let dac_nominal_ua = nominal * 1e6
print dac_span_low dac_span_high dac_step_max dac_step_min dac_monotonic dac_nominal_ua
.endc

.end
