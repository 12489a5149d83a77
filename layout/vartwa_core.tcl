# ------------------------------------------------------------------------------
# vartwa_core.tcl    Drawn core: leaves, ground, supply, taps and pins
# ------------------------------------------------------------------------------

set leaf vartwa_core

source ../../layout/common.tcl

foreach old [glob -nocomplain ${leaf}.mag] { file delete $old }
load $leaf -silent

# ---------------------------------------------------------------- floorplan
# One row. Base-line taps leave on the bottom edge and collector-line taps
# on the top edge, one cell pitch apart. The DC blocks and terminations sit
# at the ends, the bias side above the cells between the collector taps.
set height 180.0
set pitch  30.0
set cellx  232.0
set cellw  22.8
set cellh  72.0
set rightx 412.0
set width  [expr {$rightx + 223.7}]
set termy  [expr {$height - 74.5}]
set outy   [expr {$height - 71.1}]
set biasx  238.4
set biasy  82.0

proc cell_x {index} {
    return [expr {$::cellx + ($index - 1) * $::pitch}]
}

# Magic flips a selected cell inside its own box.
proc place_mirrored {name x y} {
    place $name $x $y
    sideways
}

# ---------------------------------------------------------------- leaves
place vartwa_dcblock 2.0 0.6
place_mirrored vartwa_cterm 0 $termy
for {set index 1} {$index <= 6} {incr index} {
    place vartwa_cell [cell_x $index] 0
}
place vartwa_biasgen $biasx $biasy
place vartwa_bterm $rightx 0
place_mirrored vartwa_dcblock [expr {$rightx + 2.0}] [expr {$outy + 0.6}]
place vartwa_damp 399.0 100.0

# ---------------------------------------------------------------- base-line taps
# G0 is the input DC block's line side, GT the base termination.
rect metal6 215.8 0 222.1 2.0
for {set index 1} {$index <= 6} {incr index} {
    set x [cell_x $index]
    rect metal6 [expr {$x + 1.0}] 0 [expr {$x + 9.25}] 0.5
}
rect metal6 406.5 0 410.0 29.1
rect metal6 406.5 24.7 [expr {$rightx + 1.4}] 29.1

# ---------------------------------------------------------------- collector-line taps
# Each cell's TopMetal2 runs straight up over the bias side.
for {set index 1} {$index <= 6} {incr index} {
    set x [cell_x $index]
    rect metal7 [expr {$x + 9.1}] [expr {$cellh - 1.0}] [expr {$x + 13.7}] $height
}
rect metal6 218.3 [expr {$termy + 24.7}] 223.7 $height
rect metal6 $rightx [expr {$height - 10.0}] [expr {$rightx + 6.3}] $height

# ---------------------------------------------------------------- output damping
set d6 [expr {[cell_x 6] + 9.1}]
rect metal7 $d6 100.0 402.5 103.0
rect metal7 399.5 110.5 [expr {$rightx + 6.3}] 113.5
rect metal6 [expr {$rightx + 0.5}] 110.5 [expr {$rightx + 6.3}] 113.5
rect via6 [expr {$rightx + 1.0}] 111.0 [expr {$rightx + 5.8}] 113.0

# ---------------------------------------------------------------- ground plane
# Metal3 and Metal4 join the leaves' own planes. Rule Slt.c allows no metal
# wider than 30 um without a slit, so each join between two cells is three
# bands of 18 um in the 7.2 um gap.
set bands {2.0 26.0 50.0}
for {set index 0} {$index <= 6} {incr index} {
    set x1 [expr {$index == 0 ? 224.5 : [cell_x $index] + $cellw}]
    set x2 [expr {$index == 6 ? $rightx + 1.0 : [cell_x [expr {$index + 1}]]}]
    foreach y $bands {
        if {$index == 6 && $y > 2.0} { continue }
        rect {metal3 metal4} $x1 $y $x2 [expr {$y + 18.0}]
    }
}

# Left column up to the collector termination, clear of its DT stack.
rect {metal3 metal4} 224.5 0 230.5 [expr {$termy + 20.0}]
rect {metal3 metal4} 222.5 [expr {$termy + 2.0}] 224.5 [expr {$termy + 18.0}]

# Bias side: its plane meets the cells' tops in three straps.
foreach x {248.4 278.4 308.4} {
    rect {metal3 metal4} $x [expr {$cellh - 1.0}] [expr {$x + 15.0}] [expr {$biasy + 14.0}]
}

# Damping resistor's ground down to cell 6.
rect metal3 403.0 [expr {$cellh - 1.0}] 404.5 100.5

# ---------------------------------------------------------------- ground strap
# TopMetal2 over the cells and the base termination carries the row's
# return to the VSS pins. Via stacks tie it to the plane under each cell,
# where the cell leaves Metal5 and TopMetal1 free, and in the gaps.
set strap 25.0
rect metal7 224.5 0 $width $strap

proc ground_stack {x1 y1 x2 y2} {
    rect {metal3 metal4 metal5 metal6} $x1 $y1 $x2 $y2
    rect {via3 via4} [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect via5 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    rect via6 $x1 $y1 $x2 $y2
}
set stacks {}
for {set index 1} {$index <= 6} {incr index} {
    set x [cell_x $index]
    lappend stacks [list [expr {$x + 14.4}] 1.0 [expr {$x + 21.8}] 10.0]
}
for {set index 0} {$index <= 5} {incr index} {
    set x1 [expr {$index == 0 ? 226.0 : [cell_x $index] + $cellw + 2.1}]
    lappend stacks [list $x1 3.0 [expr {$x1 + 3.0}] 19.0]
}
foreach stack $stacks { ground_stack {*}$stack }

# ---------------------------------------------------------------- VCAS
# The cells' full-width Metal2 tracks become one bus, fed from the bias
# side's right edge down the gap beside cell 6 on Metal3, under VBB.
for {set index 1} {$index <= 5} {incr index} {
    set x [expr {[cell_x $index] + $cellw - 0.5}]
    rect metal2 $x 34.6 [expr {[cell_x [expr {$index + 1}]] + 0.5}] 35.2
}
rect metal2 [expr {[cell_x 6] + $cellw - 0.5}] 34.6 406.4 35.2
rect {metal2 metal3} 405.4 34.3 406.6 35.5
rect via2 405.7 34.6 406.3 35.2
rect metal3 405.6 34.6 406.4 161.2
rect {metal2 metal3} 405.4 160.4 406.6 161.6
rect via2 405.7 160.7 406.3 161.3
rect metal2 [expr {$biasx + 159.6}] 160.8 406.4 161.2

# ---------------------------------------------------------------- VBB
# From the base termination along the band between the cells and the
# bias side, then up its left edge on Metal3 past the control lines.
rect metal2 [expr {$rightx - 4.5}] 19.45 [expr {$rightx + 1.0}] 19.99
rect metal2 [expr {$rightx - 4.5}] 19.45 [expr {$rightx - 3.5}] 76.0
rect metal2 233.5 73.0 [expr {$rightx - 3.5}] 76.0
rect {metal2 metal3} 233.5 73.0 236.0 76.0
rect via2 233.8 73.3 235.7 75.7
rect metal3 234.0 73.0 236.0 [expr {$biasy + 73.5}]
rect {metal2 metal3} 234.0 [expr {$biasy + 71.5}] 236.0 [expr {$biasy + 73.5}]
rect via2 234.3 [expr {$biasy + 71.8}] 235.7 [expr {$biasy + 73.2}]
rect metal2 234.0 [expr {$biasy + 71.9}] [expr {$biasx + 0.5}] [expr {$biasy + 73.1}]

# ---------------------------------------------------------------- control lines
# IREF and TRIM leave the bias side's bottom edge, run left under it and
# rise beside the collector termination to the top edge.
set lines {TRIM3 90.38 77.0 225.5 TRIM2 86.97 78.0 226.5 TRIM1 83.97 79.0 227.5
           TRIM0 80.97 80.0 228.5 IREF 1.0 81.0 229.5}
foreach {name offset y x} $lines {
    set drop [expr {$biasx + $offset}]
    rect metal2 [expr {$drop - 0.25}] [expr {$y - 0.25}] [expr {$drop + 0.25}] [expr {$biasy + 0.5}]
    rect metal2 $x [expr {$y - 0.25}] [expr {$drop + 0.25}] [expr {$y + 0.25}]
    rect metal2 $x [expr {$y - 0.25}] [expr {$x + 0.5}] $height
}

# TEST and IREP leave the right edge and rise to the top edge.
rect metal2 [expr {$biasx + 159.6}] [expr {$biasy + 65.19}] 409.5 [expr {$biasy + 65.61}]
rect metal2 409.0 [expr {$biasy + 65.19}] 409.5 $height
rect metal2 [expr {$biasx + 159.6}] [expr {$biasy + 53.75}] 411.7 [expr {$biasy + 55.25}]
rect metal2 410.2 [expr {$biasy + 53.75}] 411.7 $height

# ---------------------------------------------------------------- supply
# VCC reaches the bias side's Metal2 bus through a TopMetal1 strap that
# crosses under the collector taps.
set vccx [expr {$biasx + 40.0}]
set vccw 30.0
rect {metal2 metal3 metal4 metal5 metal6} $vccx [expr {$biasy + 85.8}] [expr {$vccx + $vccw}] [expr {$biasy + 88.2}]
rect {via2 via3 via4} [expr {$vccx + 0.15}] [expr {$biasy + 85.95}] [expr {$vccx + $vccw - 0.15}] [expr {$biasy + 88.05}]
rect via5 [expr {$vccx + 0.5}] [expr {$biasy + 86.3}] [expr {$vccx + $vccw - 0.5}] [expr {$biasy + 87.7}]
rect metal6 $vccx [expr {$biasy + 85.8}] [expr {$vccx + $vccw}] $height

# ---------------------------------------------------------------- pins
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin RFIN  metal6 0 0.6 0.5 70.5
pin RFOUT metal6 [expr {$width - 0.5}] [expr {$outy + 0.6}] $width [expr {$outy + 70.5}]
rect metal6 [expr {$rightx + 220.6}] [expr {$outy + 0.6}] $width [expr {$outy + 70.5}]
pin G0 metal6 215.8 0 222.1 0.5
for {set index 1} {$index <= 6} {incr index} {
    set x [cell_x $index]
    pin G$index metal6 [expr {$x + 1.0}] 0 [expr {$x + 9.25}] 0.5
    pin D$index metal7 [expr {$x + 9.1}] [expr {$height - 0.5}] [expr {$x + 13.7}] $height
}
pin GT   metal6 406.5 0 410.0 0.5
pin DT   metal6 218.3 [expr {$height - 0.5}] 223.7 $height
pin DOUT metal6 $rightx [expr {$height - 0.5}] [expr {$rightx + 6.3}] $height
pin VCC  metal6 $vccx [expr {$height - 0.5}] [expr {$vccx + $vccw}] $height
foreach {name offset y x} $lines {
    pin $name metal2 $x [expr {$height - 0.5}] [expr {$x + 0.5}] $height
}
pin TEST metal2 409.0 [expr {$height - 0.5}] 409.5 $height
pin IREP metal2 410.2 [expr {$height - 0.5}] 411.7 $height
pin VSS metal7 224.5 0 230.5 0.5
pin VSS metal7 [expr {$width - 0.5}] 0 $width $strap
pin VSS metal3 0 [expr {$termy + 2.0}] 0.5 [expr {$termy + 18.0}]

# ---------------------------------------------------------------- wiring resistance
# Magic gives no resistance to wires that reach an npn13G2, so the shared
# ground and supply resistances are worked out here from the drawn widths
# and lengths, with the kit's typical sheet and via resistances (Magic's
# extraction rules). The macro's SPICE carries the results.
set sheet {plane 0.044 metal2 0.088 metal3 0.088 metal6 0.018 metal7 0.011}
set cut {via 9.0 via5 2.2 via6 1.1}

# Cuts of one via level in a box: size, space and enclosure as drawn.
proc cuts {size space border x1 y1 x2 y2} {
    set across [expr {int(($x2 - $x1 - 2 * $border + $space) / ($size + $space))}]
    set along  [expr {int(($y2 - $y1 - 2 * $border + $space) / ($size + $space))}]
    return [expr {max(1, $across) * max(1, $along)}]
}

proc stack_ohm {x1 y1 x2 y2} {
    set small [cuts 0.19 0.22 0.15 $x1 $y1 $x2 $y2]
    set top1  [cuts 0.42 0.42 0.5 $x1 $y1 $x2 $y2]
    set top2  [cuts 0.9 1.06 0.0 $x1 $y1 $x2 $y2]
    return [expr {2 * 9.0 / $small + 2.2 / $top1 + 1.1 / $top2}]
}

# Node voltages of a resistor network by Gaussian elimination. Each
# resistor is {a b ohm}, node 0 is the VSS pins, and inject maps a node to
# the current that enters it.
proc solve {count resistors inject} {
    for {set i 1} {$i <= $count} {incr i} {
        for {set j 1} {$j <= $count + 1} {incr j} { set m($i,$j) 0.0 }
    }
    foreach resistor $resistors {
        lassign $resistor a b ohm
        set g [expr {1.0 / $ohm}]
        foreach {p q} [list $a $b $b $a] {
            if {$p == 0} { continue }
            set m($p,$p) [expr {$m($p,$p) + $g}]
            if {$q != 0} { set m($p,$q) [expr {$m($p,$q) - $g}] }
        }
    }
    dict for {node current} $inject {
        set m($node,[expr {$count + 1}]) [expr {$m($node,[expr {$count + 1}]) + $current}]
    }
    for {set i 1} {$i <= $count} {incr i} {
        for {set k [expr {$i + 1}]} {$k <= $count} {incr k} {
            set f [expr {$m($k,$i) / $m($i,$i)}]
            for {set j $i} {$j <= $count + 1} {incr j} { set m($k,$j) [expr {$m($k,$j) - $f * $m($i,$j)}] }
        }
    }
    for {set i $count} {$i >= 1} {incr i -1} {
        set sum $m($i,[expr {$count + 1}])
        for {set j [expr {$i + 1}]} {$j <= $count} {incr j} { set sum [expr {$sum - $m($i,$j) * $v($j)}] }
        set v($i) [expr {$sum / $m($i,$i)}]
    }
    return [array get v]
}

# The row as a ladder of plane (Metal3 and Metal4) and strap (TopMetal2)
# nodes at each cell and each gap. The plane's height is the cell's less
# its via-stack holes, or the gap's three bands.
set plane [dict get $sheet plane]
set strapr [dict get $sheet metal7]
set places {}
lappend places [list 227.5 [expr {3 * 18.0}] [stack_ohm 226.0 3.0 229.0 19.0] 0.0]
for {set index 1} {$index <= 6} {incr index} {
    set x [cell_x $index]
    lappend places [list [expr {$x + $cellw / 2}] 64.0 [stack_ohm [expr {$x + 14.4}] 1.0 [expr {$x + 21.8}] 10.0] 3.37e-3]
    if {$index < 6} {
        set g [expr {$x + $cellw + 2.1}]
        lappend places [list [expr {$x + $cellw + 3.6}] [expr {3 * 18.0}] [stack_ohm $g 3.0 [expr {$g + 3.0}] 19.0] 0.0]
    }
}
lappend places [list 408.4 18.0 0 0.0]
set count [expr {2 * [llength $places]}]
set resistors {}
set inject {}
set previous {}
set index 0
foreach place $places {
    lassign $place x high stack current
    incr index
    set p [expr {2 * $index - 1}]
    set t [expr {2 * $index}]
    if {$stack > 0} { lappend resistors [list $p $t $stack] }
    if {$current > 0} { dict set inject $p $current }
    if {$previous ne ""} {
        lassign $previous px phigh pp pt
        lappend resistors [list $pp $p [expr {$plane * ($x - $px) / min($high, $phigh)}]]
        lappend resistors [list $pt $t [expr {$strapr * ($x - $px) / $strap}]]
    }
    set previous [list $x $high $p $t]
}

# VSS pins: the strap at the left end of the row (x 227.5), the strap at
# the right end (x 416) and at the right edge, and the plane through the
# base termination's strips to the right edge.
set first 2
lassign $previous lastx lasthigh lastp lastt
lappend resistors [list $first 0 1e-6]
lappend resistors [list $lastt 0 [expr {$strapr * (416.0 - $lastx) / $strap}]]
lappend resistors [list $lastp 0 [expr {$plane * (($rightx - $lastx) / 18.0 + 223.7 / 77.0)}]]

array set volts [solve $count $resistors $inject]
set total [expr {6 * 3.37e-3}]
set worst 0.0
set spread {}
for {set index 1} {$index <= 6} {incr index} {
    set node [expr {2 * (2 * $index) - 1}]
    set worst [expr {max($worst, $volts($node))}]
    lappend spread [format %.1f [expr {$volts($node) * 1e3 / 3.37e-3 / 6}]]
}
set shared [expr {$worst / $total}]
puts [format "ground: shared %.4f ohm (worst cell %.3f mV at %.1f mA), cells %s mohm" \
    $shared [expr {$worst * 1e3}] [expr {$total * 1e3}] [join $spread " "]]

# Supply: the TopMetal1 strap from the VCC pin and its stack onto the bias
# side's Metal2 bus.
set supply [expr {[dict get $sheet metal6] * ($height - $biasy - 85.8) / $vccw \
    + 3 * 9.0 / [cuts 0.19 0.22 0.15 0 0 [expr {$vccw - 0.3}] 2.1] \
    + 2.2 / [cuts 0.42 0.42 0.5 0 0 $vccw 2.4]}]
puts [format "supply: %.4f ohm from the VCC pin to the bias side's bus" $supply]

# Narrowest width of each wire that carries DC, beside its current and the
# kit's average current density limit (mA/um, tech LEF).
set limits {metal2 2.0 metal3 2.0 metal6 15.0 metal7 16.0}
foreach {name layer width current} [list \
        "ground strap" metal7 $strap [expr {$total * 1e3}] \
        "collector tap" metal7 4.6 4.5 \
        "VCC strap" metal6 $vccw 3.0 \
        "IREP line" metal2 1.5 1.9 \
        "VBB line" metal3 2.0 0.1] {
    puts [format "current: %-13s %-6s %5.1f um %5.1f mA %5.2f mA/um (limit %.1f)" \
        $name $layer $width $current [expr {$current / $width}] [dict get $limits $layer]]
}

# ---------------------------------------------------------------- save
save $leaf
gds write $leaf
quit -noprompt
