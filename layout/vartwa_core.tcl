# ------------------------------------------------------------------------------
# vartwa_core.tcl    Drawn core: leaves, ground, supply, taps and pins
# ------------------------------------------------------------------------------

set leaf vartwa_core

source ../../layout/common.tcl

foreach old [glob -nocomplain ${leaf}.mag] { file delete $old }
load $leaf -silent

# ---------------------------------------------------------------- floorplan
# One row. Base-line taps leave on the bottom edge and collector-line taps on
# the top edge, one cell pitch apart. The DC blocks and terminations sit at
# the ends, the bias side above the cells between the collector taps.
set height   180.0
set pitch    30.0
set cellx    232.0
set cellw    22.8
set cellh    72.0
set rightx   412.0
set endw     223.7
set width    [expr {$rightx + $endw}]
set termy    [expr {$height - 74.5}]
set outy     [expr {$height - 71.1}]
set biasx    238.4
set biasy    82.0

proc cell_x {index} {
    global cellx pitch
    return [expr {$cellx + ($index - 1) * $pitch}]
}

# Mirrored placement: Magic flips a selected cell inside its own box.
proc place_mirrored {name x y} {
    place $name $x $y
    select cell [lindex [cellname list children $::leaf] end]
    sideways
    select clear
}

# ---------------------------------------------------------------- leaves
place vartwa_dcblock 2.0 0.6
for {set index 1} {$index <= 6} {incr index} {
    box values [cell_x $index] 0 [cell_x $index] 0
    getcell vartwa_cell child 0 0
}
place vartwa_bterm $rightx 0
place vartwa_biasgen $biasx $biasy
