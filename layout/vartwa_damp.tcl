# ------------------------------------------------------------------------------
# vartwa_damp.tcl    Output end-section damping resistor
# ------------------------------------------------------------------------------

set leaf vartwa_damp

source ../../layout/common.tcl

# ---------------------------------------------------------------- kit devices
devices $leaf [list \
    "${leaf}_r rppd w=1u l=2.84u b=0" \
    "${leaf}_tap ptap1 w=2u l=0.8u"]

# ---------------------------------------------------------------- placement
# The body runs up the cell: A at its foot, B at its head.
place ${leaf}_r   1.5 5.5
place ${leaf}_tap 4.0 6.0

# ---------------------------------------------------------------- ends
# Both ends rise to TopMetal2, where the line taps run.
rect metal1 1.52 2.5 2.48 5.37
stack 1 7 0.5 -0.0 3.5 3.0
rect metal1 1.52 8.47 2.48 10.5
stack 1 7 0.5 10.5 3.5 13.5

# ---------------------------------------------------------------- ground
rect {metal1 metal2 metal3} 4.0 0.0 6.0 13.5
rect via1 4.3 0.3 5.7 13.2
rect via2 4.3 0.3 5.7 13.2

# ---------------------------------------------------------------- pins
rect metal7 0.5 0.0 3.5 0.5
label A c metal7
port make
rect metal7 0.5 13.0 3.5 13.5
label B c metal7
port make
rect metal3 4.0 0.0 6.0 0.5
label VSS c metal3
port make

finish $leaf {r tap}
quit -noprompt
