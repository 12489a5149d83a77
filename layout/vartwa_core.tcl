# ------------------------------------------------------------------------------
# vartwa_core.tcl    Drawn core: leaves, ground, supply, taps and pins
# ------------------------------------------------------------------------------

set leaf vartwa_core

source ../../layout/common.tcl
source ../../layout/geometry.tcl

# The old drawing goes first, so a bad geometry table leaves no .mag behind.
foreach old [glob -nocomplain ${leaf}.mag] { file delete $old }
load $leaf -silent
read_geometry ../../layout/vartwa_core_geometry.txt

# ---------------------------------------------------------------- floorplan
# The cells stand in one row between the end columns. Base-line taps leave
# on the row's bottom edge and collector-line taps on its top edge, one cell
# pitch apart, so the line inductors sit below the row and in the notch
# above it. The pitch lets a section's spiral (about 65 um across) span one
# pitch. The bias side sits under the right-hand column, upside down, so no
# tap crosses it.
set height 147.0
set pitch  [geometry cell_pitch um]
set cellx  268.0
set cellw  29.2
set cellh  72.0
set rightx 756.0
set width  [expr {$rightx + 223.7}]
set termy  [expr {$height - 74.5}]
set outy   [expr {$height - 71.1}]
set biasx  [expr {$rightx + 2.0}]
set biasy  -94.7
set biash  88.2
set bottom [expr {$biasy - 4.5}]

proc cell_x {index} {
    return [expr {$::cellx + ($index - 1) * $::pitch}]
}

# A point of the bias side, upside down, in the core's frame.
proc bias_y {y} {
    return [expr {$::biasy + $::biash - $y}]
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
upsidedown
place vartwa_bterm $rightx 0
place_mirrored vartwa_dcblock [expr {$rightx + 2.0}] [expr {$outy + 0.6}]
set dampx [expr {[cell_x 6] + $cellw + 3.0}]
set dampy [expr {$cellh - 13.5}]
place vartwa_damp $dampx $dampy

# ---------------------------------------------------------------- base-line taps
# G0 is the input DC block's line side, GT the base termination.
rect metal6 215.8 0 222.1 2.0
for {set index 1} {$index <= 6} {incr index} {
    set x [cell_x $index]
    rect metal6 [expr {$x + 1.0}] 0 [expr {$x + 9.25}] 0.5
}
set gtx [expr {$rightx - 5.5}]
rect metal6 $gtx 0 [expr {$rightx - 2.0}] 29.1
rect metal6 $gtx 24.7 [expr {$rightx + 1.4}] 29.1

# ---------------------------------------------------------------- collector-line taps
# Each cell's TopMetal2 ends at the row's top edge. DT is the collector
# termination's own port on the notch's left wall, DOUT the foot of the
# output DC block's line-side strip on its right wall.
set doutx $rightx
set douty [expr {$outy + 0.6}]
rect metal6 $doutx $douty [expr {$rightx + 6.3}] [expr {$douty + 10.0}]

# ---------------------------------------------------------------- output damping
# The damping resistor stands beside cell 6: A on D6's TopMetal2, B back
# along the row's top edge and up into DOUT.
set d6 [expr {[cell_x 6] + 13.7}]
rect metal7 [expr {$d6 - 1.0}] $dampy [expr {$dampx + 3.5}] [expr {$dampy + 3.0}]
rect metal7 [expr {$dampx + 0.5}] [expr {$cellh - 3.0}] [expr {$rightx + 6.3}] $cellh
rect metal6 [expr {$rightx + 0.5}] [expr {$cellh - 3.0}] [expr {$rightx + 6.3}] [expr {$douty + 2.0}]
rect via6 [expr {$rightx + 1.0}] [expr {$cellh - 2.5}] [expr {$rightx + 5.8}] [expr {$cellh - 0.5}]

# ---------------------------------------------------------------- ground plane
# Metal3 and Metal4 join the leaves' own planes. Rule Slt.c allows no metal
# wider than 30 um without a slit, so each join between two cells is three
# bands of 18 um.
set bands {2.0 26.0 50.0}
for {set index 0} {$index <= 6} {incr index} {
    set x1 [expr {$index == 0 ? 224.5 : [cell_x $index] + $cellw}]
    set x2 [expr {$index == 6 ? $rightx + 1.0 : [cell_x [expr {$index + 1}]]}]
    foreach y $bands {
        if {$index == 6 && $y > 2.0} { continue }
        rect {metal3 metal4} $x1 $y $x2 [expr {$y + 18.0}]
    }
}

# Damping resistor's ground onto cell 6's plane.
rect {metal3 metal4} [expr {[cell_x 6] + $cellw}] 50.0 [expr {$dampx + 6.0}] [expr {$dampy - 2.0}]
rect metal3 [expr {$dampx + 4.0}] 50.0 [expr {$dampx + 6.0}] [expr {$dampy + 1.0}]

# Left column up to the collector termination.
rect {metal3 metal4} 224.5 0 230.5 [expr {$termy + 20.0}]
rect {metal3 metal4} 222.5 [expr {$termy + 2.0}] 224.5 [expr {$termy + 18.0}]

# Bias side: its plane meets the base termination's in three straps.
foreach x {10.0 40.0 70.0} {
    rect {metal3 metal4} [expr {$biasx + $x}] [bias_y 14.0] [expr {$biasx + $x + 15.0}] 1.0
}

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
set gapstack {3.0 19.0 12.0}
set stacks {}
for {set index 1} {$index <= 6} {incr index} {
    set x [cell_x $index]
    lappend stacks [list [expr {$x + 14.4}] 1.0 [expr {$x + 21.8}] 10.0]
}
for {set index 0} {$index <= 5} {incr index} {
    set x1 [expr {$index == 0 ? 226.0 : [cell_x $index] + $cellw + 17.6}]
    lassign $gapstack y1 y2 wide
    set wide [expr {$index == 0 ? 3.0 : $wide}]
    lappend stacks [list $x1 $y1 [expr {$x1 + $wide}] $y2]
}
foreach stack $stacks { ground_stack {*}$stack }

# ---------------------------------------------------------------- VCAS and VBB
# The cells' full-width Metal2 tracks become one bus. VCAS comes from the
# bias side's right edge, under it on Metal3, and up the gap beside cell 6;
# VBB from its left edge up the same gap to the base termination.
for {set index 1} {$index <= 5} {incr index} {
    set x [expr {[cell_x $index] + $cellw - 0.5}]
    rect metal2 $x 34.6 [expr {[cell_x [expr {$index + 1}]] + 0.5}] 35.2
}
set vcasx [expr {$rightx - 8.0}]
set vbbx  [expr {$rightx - 4.5}]
rect metal2 [expr {[cell_x 6] + $cellw - 0.5}] 34.6 [expr {$vcasx + 1.0}] 35.2
rect metal2 $vcasx [expr {$bottom + 2.0}] [expr {$vcasx + 1.0}] 35.2
set vcasy [bias_y 79.0]
rect metal2 [expr {$biasx + 159.6}] [expr {$vcasy - 0.21}] [expr {$biasx + 162.5}] [expr {$vcasy + 0.21}]
rect {metal2 metal3} [expr {$biasx + 161.5}] [expr {$vcasy - 0.5}] [expr {$biasx + 162.5}] [expr {$vcasy + 0.5}]
rect via2 [expr {$biasx + 161.7}] [expr {$vcasy - 0.3}] [expr {$biasx + 162.3}] [expr {$vcasy + 0.3}]
rect metal3 [expr {$biasx + 161.5}] [expr {$bottom + 2.0}] [expr {$biasx + 162.5}] $vcasy
rect metal3 $vcasx [expr {$bottom + 2.0}] [expr {$biasx + 162.5}] [expr {$bottom + 3.0}]
rect {metal2 metal3} $vcasx [expr {$bottom + 2.0}] [expr {$vcasx + 1.0}] [expr {$bottom + 3.0}]
rect via2 [expr {$vcasx + 0.2}] [expr {$bottom + 2.2}] [expr {$vcasx + 0.8}] [expr {$bottom + 2.8}]

set vbby [bias_y 72.5]
rect metal2 $vbbx [expr {$vbby - 0.6}] [expr {$biasx + 0.5}] [expr {$vbby + 0.6}]
rect metal2 $vbbx [expr {$vbby - 0.6}] [expr {$vbbx + 1.0}] 19.99
rect metal2 $vbbx 19.45 [expr {$rightx + 1.0}] 19.99

# ---------------------------------------------------------------- control lines
# IREF and TRIM leave the bias side's top edge into a band under the base
# termination and run right to the core's edge; the line that starts
# furthest left runs highest, so no line crosses another's drop.
set lines {IREF 1.0 -1.0 TRIM0 80.965 -2.0 TRIM1 83.965 -3.0 TRIM2 86.965 -4.0 TRIM3 90.38 -5.0}
foreach {name offset y} $lines {
    set drop [expr {$biasx + $offset}]
    rect metal2 [expr {$drop - 0.25}] [bias_y 0.5] [expr {$drop + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$drop - 0.25}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}

# TEST and IREP leave the right edge for the core's right edge. IREP is
# 2 um wide for the test-mode current.
set testy [bias_y 65.4]
set irepy [bias_y 54.0]
rect metal2 [expr {$biasx + 159.6}] [expr {$testy - 0.21}] $width [expr {$testy + 0.21}]
rect metal2 [expr {$biasx + 159.6}] [expr {$irepy - 1.0}] $width [expr {$irepy + 1.0}]

# ---------------------------------------------------------------- supply
# VCC reaches the bias side's Metal2 bus, now at its bottom edge, through a
# full stack and a TopMetal1 strap down to the core's bottom edge.
set vccx [expr {$biasx + 40.0}]
set vccw 30.0
set vcctop [bias_y 85.8]
rect {metal2 metal3 metal4 metal5 metal6} $vccx $biasy [expr {$vccx + $vccw}] $vcctop
rect {via2 via3 via4} [expr {$vccx + 0.15}] [expr {$biasy + 0.15}] [expr {$vccx + $vccw - 0.15}] [expr {$vcctop - 0.15}]
rect via5 [expr {$vccx + 0.5}] [expr {$biasy + 0.5}] [expr {$vccx + $vccw - 0.5}] [expr {$vcctop - 0.5}]
rect metal6 $vccx $bottom [expr {$vccx + $vccw}] $vcctop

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
    pin D$index metal7 [expr {$x + 9.1}] [expr {$cellh - 0.5}] [expr {$x + 13.7}] $cellh
}
pin GT   metal6 $gtx 0 [expr {$rightx - 2.0}] 0.5
pin DT   metal6 223.2 [expr {$termy + 24.7}] 223.7 [expr {$termy + 29.1}]
pin DOUT metal6 $doutx $douty [expr {$doutx + 0.5}] [expr {$douty + 10.0}]
pin VCC  metal6 $vccx $bottom [expr {$vccx + $vccw}] [expr {$bottom + 0.5}]
foreach {name offset y} $lines {
    pin $name metal2 [expr {$width - 0.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}
pin TEST metal2 [expr {$width - 0.5}] [expr {$testy - 0.21}] $width [expr {$testy + 0.21}]
pin IREP metal2 [expr {$width - 0.5}] [expr {$irepy - 1.0}] $width [expr {$irepy + 1.0}]
pin VSS metal7 224.5 0 230.5 0.5
for {set index 1} {$index <= 5} {incr index} {
    set x [expr {[cell_x $index] + $cellw + 17.6}]
    pin VSS metal7 $x 0 [expr {$x + 12.0}] 0.5
}
pin VSS metal7 [expr {$width - 0.5}] 0 $width $strap
pin VSS metal3 0 [expr {$termy + 2.0}] 0.5 [expr {$termy + 18.0}]

# ---------------------------------------------------------------- wiring
# Magic's extraction of the core carries capacitance only, so the ground,
# supply and tap wiring are worked out here from the drawn geometry and
# carried in the macro's SPICE. Sheet and via resistances are the typical,
# high and low sets of the geometry table, taken at the typical, slow and
# fast corners with the resistor corners. The plane is Metal3 and Metal4
# side by side.
set corners {typ typ slow high fast low}
set layers  {metal1 metal1 metal2 metal2 metal6 topmetal1 metal7 topmetal2}
set vias    {1 via1 2 via2 3 via3 4 via4 5 topvia1 6 topvia2}
foreach values {typ high low} {
    foreach {layer name} $layers {
        set sheet($values,$layer) [geometry ${name}_sheet_$values ohm/sq]
    }
    set sheet($values,plane) [expr {1.0 / (1.0 / [geometry metal3_sheet_$values ohm/sq] \
        + 1.0 / [geometry metal4_sheet_$values ohm/sq])}]
}

# Heights above the substrate and the plane's top.
foreach {layer name} $layers { set bottomz($layer) [geometry ${name}_bottom um] }
set planez [expr {[geometry metal4_bottom um] + [geometry metal4_thickness um]}]
set mu0 [expr {4e-7 * acos(-1)}]

# Cuts that Magic writes in a drawn cut area of one via level. The small
# margin keeps an exact fit from rounding down.
proc cuts {level w h} {
    set name [dict get $::vias $level]
    set size   [geometry ${name}_size um]
    set space  [geometry ${name}_space um]
    set border [geometry ${name}_border um]
    set side   [geometry via_array_side um]
    if {$w > $side && $h > $side} { set space [geometry ${name}_space_large um] }
    set across [expr {int(($w - 2 * $border + $space) / ($size + $space) + 1e-9)}]
    set along  [expr {int(($h - 2 * $border + $space) / ($size + $space) + 1e-9)}]
    return [expr {max(1, $across) * max(1, $along)}]
}

# One via level over a drawn cut area.
proc via_ohm {values level w h} {
    set name [dict get $::vias $level]
    return [expr {[geometry ${name}_cut_$values ohm] / [cuts $level $w $h]}]
}

# A stack's resistance from metal $low to metal $high on one w x h pad, with
# each level's cuts drawn as the stack procedures draw them.
proc stack_ohm {values low high w h} {
    set ohm 0.0
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.5 : $level == 6 ? 0.0 : 0.15}]
        set ohm [expr {$ohm + [via_ohm $values $level [expr {$w - 2 * $inset}] [expr {$h - 2 * $inset}]]}]
    }
    return $ohm
}

# Inductance per metre of a strip over the ground plane. This is the
# quasi-static microstrip inductance (Hammerstad's closed forms for Z0
# times sqrt(eps_eff) over c), which holds for a strip much longer than its
# height over a continuous plane and does not depend on the dielectric.
proc strip_henry {w h} {
    global mu0
    set u [expr {$w / $h}]
    if {$u <= 1.0} {
        return [expr {$mu0 / (2 * acos(-1)) * log(8.0 / $u + $u / 4.0)}]
    }
    return [expr {$mu0 / ($u + 1.393 + 0.667 * log($u + 1.444))}]
}

# Partial self-inductance of a straight bar of length l and section w x t
# (Grover's formula), for a via stack, which has no plane under it.
proc bar_henry {l w t} {
    global mu0
    set l [expr {$l * 1e-6}]
    set s [expr {($w + $t) * 1e-6}]
    return [expr {$mu0 / (2 * acos(-1)) * $l * (log(2 * $l / $s) + 0.5 + 0.2235 * $s / $l)}]
}

# ---------------------------------------------------------------- taps
# The termination taps from the core's pin through the resistor to the
# 22 pF bank: strips {layer length width}, stacks {low high w h}, and the
# Metal1 leads at both ends of the resistor {length width}. Lengths follow
# the drawn centre lines. A cell's pin lands on its
# padding capacitor's plate, so its taps carry no series wiring here; the
# paths inside the cell, to RB and to Q2's collector, are the cell's own
# (vartwa/wiring.py).
set taps {
    GT "base termination, TopMetal1 in the gap, its line-end and capacitor stacks"
        {{metal6 26.9 3.5} {metal6 10.2 4.4} {metal6 3.0 3.4}} {{1 6 3.4 3.4} {1 6 3.4 3.4}} {2.0 3.4}
    DT "collector termination, its line-end and capacitor stacks"
        {{metal6 3.2 4.4} {metal6 3.0 3.4}} {{1 6 3.4 3.4} {1 6 3.4 3.4}} {2.0 3.4}
}
foreach {name about strips stacks lead} $taps {
    set henry 0.0
    foreach strip $strips {
        lassign $strip layer length w
        set h [expr {$bottomz($layer) - $planez}]
        set henry [expr {$henry + [strip_henry $w $h] * $length * 1e-6}]
    }
    foreach stack $stacks {
        lassign $stack low high w h
        set high_layer [expr {$high == 6 ? "metal6" : "metal7"}]
        set rise [expr {$bottomz($high_layer) - $bottomz(metal[expr {min($low, 2)}])}]
        set henry [expr {$henry + [bar_henry $rise $w $h]}]
    }
    set figures {}
    foreach values {typ high low} {
        set ohm 0.0
        foreach strip $strips {
            lassign $strip layer length w
            set ohm [expr {$ohm + $sheet($values,$layer) * $length / $w}]
        }
        foreach stack $stacks { set ohm [expr {$ohm + [stack_ohm $values {*}$stack]}] }
        if {$lead ne ""} {
            lassign $lead length w
            set ohm [expr {$ohm + $sheet($values,metal1) * $length / $w}]
        }
        lappend figures $ohm
    }
    puts [format "tap: %-2s %6.3f ohm typ %6.3f ohm high %6.3f ohm low %5.1f pH  %s" \
        $name {*}$figures [expr {$henry * 1e12}] $about]
}

# ---------------------------------------------------------------- ground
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
# nodes at the left column, at each cell and at each gap stack. The plane's
# height is the cell's less its via-stack holes, or the gap's three bands.
# Each cell's current enters its plane node through its emitter resistor's
# own via rows, one row of Via1 and one of Via2 cuts, each drawn 19.6 um by
# 0.2 um in the cell.
set cell_amp 3.37e-3
proc ground {values} {
    global sheet cellw strap width termy cell_amp
    set plane $sheet($values,plane)
    set strapr $sheet($values,metal7)
    set row [expr {[via_ohm $values 1 19.6 0.2] + [via_ohm $values 2 19.6 0.2]}]
    set places {}
    lappend places [list 227.5 54.0 [stack_ohm $values 3 7 3.0 16.0] 0.0]
    for {set index 1} {$index <= 6} {incr index} {
        set x [cell_x $index]
        lappend places [list [expr {$x + $cellw / 2}] 64.0 [stack_ohm $values 3 7 7.4 9.0] $cell_amp]
        if {$index < 6} {
            lappend places [list [expr {$x + $cellw + 23.6}] 54.0 [stack_ohm $values 3 7 12.0 16.0] 0.0]
        }
    }
    set count [expr {3 * [llength $places]}]
    set resistors {}
    set inject {}
    set previous {}
    set cells {}
    set index 0
    foreach place $places {
        lassign $place x high stack current
        set p [expr {3 * $index + 1}]
        set t [expr {3 * $index + 2}]
        set e [expr {3 * $index + 3}]
        incr index
        lappend resistors [list $p $t $stack]
        if {$current == 0 && $index > 1} { lappend resistors [list $t 0 1e-6] }
        lappend resistors [list $e $p [expr {$current > 0 ? $row : 1.0}]]
        if {$current > 0} {
            dict set inject $e $current
            lappend cells [list $p $e]
        }
        if {$previous ne ""} {
            lassign $previous px phigh pp pt
            lappend resistors [list $pp $p [expr {$plane * ($x - $px) / min($high, $phigh)}]]
            lappend resistors [list $pt $t [expr {$strapr * ($x - $px) / $strap}]]
        }
        set previous [list $x $high $p $t]
    }

    # VSS pins as drawn: the strap's left end and each gap on the bottom
    # edge, the strap's right end at the core's right edge, and the collector
    # termination's plane at the left edge, reached up the left column and
    # along its first 20 um strip.
    lappend resistors [list 2 0 1e-6]
    lassign $previous lastx lasthigh lastp lastt
    lappend resistors [list $lastt 0 [expr {$strapr * ($width - $lastx) / $strap}]]
    lappend resistors [list 1 0 [expr {$plane * (($termy + 10.0) / 6.0 + 203.7 / 20.0)}]]

    array set volts [solve $count $resistors $inject]
    set shared 0.0
    set spread {}
    foreach pair $cells {
        lassign $pair p e
        set shared [expr {max($shared, $volts($p))}]
        lappend spread [format %.1f [expr {$volts($e) * 1e3 / $cell_amp}]]
    }
    return [list [expr {$shared / (6 * $cell_amp)}] $row $spread]
}
foreach {corner values} $corners {
    lassign [ground $values] shared row spread
    puts [format "ground: %-4s shared %.4f ohm, each cell's via rows %.3f ohm, cell nodes %s mV/A" \
        $corner $shared $row [join $spread " "]]
}

# ---------------------------------------------------------------- supply
# The TopMetal1 strap from the VCC pin and its stack onto the bias side's
# Metal2 bus.
foreach {corner values} $corners {
    set supply [expr {$sheet($values,metal6) * ($vcctop - $bottom) / $vccw \
        + [stack_ohm $values 2 6 $vccw [expr {$vcctop - $biasy}]]}]
    puts [format "supply: %-4s %.4f ohm from the VCC pin to the bias side's bus" $corner $supply]
}

# The cells' own taps and paths, which the benches add inside the
# extraction, from the same kind of working out.
foreach line [split [exec env PYTHONPATH=../.. python3 -m vartwa.wiring] "\n"] {
    puts "cell: $line"
}

# Narrowest width of each wire that carries DC, beside its current and the
# kit's average current density limit (mA/um, tech LEF). IREP carries the
# replica's current in test mode at the fast corner on code 15.
set limits {metal2 2.0 metal3 2.0 metal6 15.0 metal7 16.0}
foreach {name layer wide current} [list \
        "ground strap" metal7 $strap [expr {6 * $cell_amp * 1e3}] \
        "collector tap" metal7 4.6 4.5 \
        "VCC strap" metal6 $vccw 3.0 \
        "IREP line" metal2 2.0 2.6 \
        "VBB line" metal2 1.0 0.1 \
        "VCAS line" metal2 0.6 0.1] {
    puts [format "current: %-13s %-6s %5.1f um %5.1f mA %5.2f mA/um (limit %.1f)" \
        $name $layer $wide $current [expr {$current / $wide}] [dict get $limits $layer]]
}

# ---------------------------------------------------------------- save
save $leaf
gds write $leaf
quit -noprompt
