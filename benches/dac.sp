* dac.sp    Trim transfer over codes 0 to 15, read at the replica

* vdd and iref come from the corner alone, so a corner without iref stops the run.
.param b3=0 b2=0 b1=0 b0=0

VCC   vcc   0 {vdd}
IIREF vcc   iref {iref}
VT3   trim3 0 {b3*vdd}
VT2   trim2 0 {b2*vdd}
VT1   trim1 0 {b1*vdd}
VT0   trim0 0 {b0*vdd}
VTEST test  0 {vdd}
VIREP irep  0 2.5

* DC paths of the lines: the base taps join through the line inductors, the
* collector taps reach the supply through the choke.
VCH   vcc dt 0
RD1   dt d1 1m
RD2   dt d2 1m
RD3   dt d3 1m
RD4   dt d4 1m
RD5   dt d5 1m
RD6   dt d6 1m
RDO   dt dout 1m
RG0   g0 g1 1m
RG1   g1 g2 1m
RG2   g2 g3 1m
RG3   g3 g4 1m
RG4   g4 g5 1m
RG5   g5 g6 1m
RG6   g6 gt 1m
RIN   rfin  0 50
ROUT  rfout 0 50

XDUT rfin rfout g0 g1 g2 g3 g4 g5 g6 gt dt d1 d2 d3 d4 d5 d6 dout vcc 0 iref
+ trim3 trim2 trim1 trim0 test irep vartwa_core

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
        let current[code] = -i(virep)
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
let dac_nominal_ma = nominal * 1e3
print dac_span_low dac_span_high dac_step_max dac_step_min dac_monotonic dac_nominal_ma
.endc

.end
