# ------------------------------------------------------------------------------
# termination.tcl    Line termination body shared by both terminations
# ------------------------------------------------------------------------------

set unit   69.9
set pitch  [expr {$unit + 1.2}]
set left   11.0
set bottom 3.6
set right  [expr {$left + 3 * $pitch - 1.2}]
set width  [expr {$right + 0.6}]
set height [expr {$bottom + $unit + 1.0}]

source ../../layout/common.tcl

# A termination resistor from the line end (port, left edge) to a 22 pF
# bank of three MIM units whose bottom plates sit on the ground plane.
# Extra devices are generated with the body and placed by the caller.
proc termination {leaf resistor port extra} {
    global unit pitch left bottom right width height

    # ---------------------------------------------------------------- kit devices
    devices $leaf [list \
        "${leaf}_r $resistor b=0" {*}$extra \
        "${leaf}_tap ptap1 w=3u l=1u" \
        "${leaf}_c1 cmim w=${unit}u l=${unit}u" \
        "${leaf}_c2 cmim w=${unit}u l=${unit}u" \
        "${leaf}_c3 cmim w=${unit}u l=${unit}u"]

    # ---------------------------------------------------------------- placement
    place ${leaf}_r   1.5 23.0
    place ${leaf}_tap 1.5 5.0
    foreach index {1 2 3} {
        place ${leaf}_c$index [expr {$left + ($index - 1) * $pitch}] $bottom
    }

    # ---------------------------------------------------------------- ground plane
    # Rule Slt.c wants a slit in any metal wider than 30 um, so the plane is
    # drawn as 20 um strips with 1 um gaps, joined by a bar at the far end.
    for {set y 0} {$y < $height} {set y [expr {$y + 21}]} {
        rect {metal3 metal4} 0 $y $width [expr {min($y + 20, $height)}]
    }
    rect {metal3 metal4} [expr {$width - 20}] 0 $width $height

    # ---------------------------------------------------------------- bottom plate to ground
    rect metal5 [expr {$left - 0.6}] 0.4 [expr {$right + 0.6}] [expr {$bottom - 0.5}]
    rect via4 $left 1.0 $right 2.4
    rect via3 $left 1.0 $right 2.4

    # ---------------------------------------------------------------- top plate bridges
    # TopMetal1 inside a unit reads 0.3 um in from the MIM edge, so every
    # TopMetal1 joint overlaps a unit by 1 um.
    foreach index {1 2} {
        set x [expr {$left + $index * $pitch - 1.2}]
        rect metal6 [expr {$x - 1.0}] $bottom [expr {$x + 2.2}] [expr {$bottom + $unit}]
    }

    # ---------------------------------------------------------------- capacitor node
    stack 1 6 5.0 18.6 8.4 22.0
    rect metal1 5.0 21.9 8.4 22.87
    rect metal6 5.0 18.6 [expr {$left + 1.0}] 22.0

    # ---------------------------------------------------------------- line end
    stack 1 6 1.5 25.2 4.9 28.6
    rect metal1 1.52 24.2 4.9 25.2
    rect metal6 0 24.7 5.4 29.1

    # ---------------------------------------------------------------- substrate tie
    rect {metal1 metal2} 1.5 5.0 4.5 6.0
    rect via1 1.7 5.2 4.3 5.8
    rect via2 1.7 5.2 4.3 5.8

    # ---------------------------------------------------------------- ports
    rect metal6 0 24.7 0.5 29.1
    label $port c metal6
    port make
    rect metal3 0 0 1.0 1.0
    label VSS c metal3
    port make
}
