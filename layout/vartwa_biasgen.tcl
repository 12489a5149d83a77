# ------------------------------------------------------------------------------
# vartwa_biasgen.tcl    Bias side: matched HBT group, caps and parts
# ------------------------------------------------------------------------------

set leaf vartwa_biasgen

source ../../layout/common.tcl

# ---------------------------------------------------------------- kit devices
set devices [list \
    "${leaf}_npn npn13G2 Nx=1" \
    "${leaf}_re rppd w=2.5u l=0.975u b=0" \
    "${leaf}_ptap ptap1 w=0.5u l=5u" \
    "${leaf}_rbr rppd w=1u l=10.2u b=0" \
    "${leaf}_cv cmim w=36.5u l=36.5u" \
    "${leaf}_cbr cmim w=11.5u l=11.5u"]
devices $leaf $devices

# ---------------------------------------------------------------- parts
place vartwa_dac      3.0 25.0
place vartwa_bias     4.0 75.0
place vartwa_replica 85.0 58.1

# ---------------------------------------------------------------- matched group
# Reference (R), replica common-emitter (E) and cascode (C) devices share one
# row of substrate rings, each kind centred on the middle. Collectors go up
# and bases down. The emitters of R and E go to their 129 ohm resistors,
# those of C to the lower MID track.
set order {R1 EA CA CB EB R2 R3 EC CC CD ED R4}
set pitch 5.8
set x0    9.0
set yq    64.0

array set upper {R VBB_G  E MID  C COL}
array set lower {R BR     E RB   C CBR}
array set track {
    VBB_G 68.6  MID 69.85  COL 71.1  VBB 72.5
    BR 59.4  RB 58.4  CBR 57.4  MID_LOW 56.1  VBB_S 54.4
}

set index 0
foreach device $order {
    set kind [string index $device 0]
    set x [expr {$x0 + $index * $pitch}]
    place ${leaf}_npn $x $yq

    # collector
    rect metal1 [expr {$x - 0.3}] [expr {$yq + 1.01}] [expr {$x + 0.3}] $track($upper($kind))
    vias 1 [expr {$x - 0.33}] [expr {$track($upper($kind)) - 0.13}] [expr {$x + 0.33}] [expr {$track($upper($kind)) + 0.13}]

    # base
    rect metal1 [expr {$x - 0.975}] $track($lower($kind)) [expr {$x - 0.475}] [expr {$yq - 1.02}]
    via [expr {$x - 0.725}] $track($lower($kind))

    # emitter
    rect metal2 [expr {$x + 0.1}] [expr {$yq - 4.11}] [expr {$x + 0.7}] [expr {$yq - 0.785}]
    vias 1 [expr {$x + 0.27}] [expr {$yq - 4.03}] [expr {$x + 0.53}] [expr {$yq - 3.37}]
    if {$kind eq "C"} {
        rect metal1 [expr {$x + 0.1}] $track(MID_LOW) [expr {$x + 0.7}] [expr {$yq - 3.5}]
        vias 1 [expr {$x + 0.27}] [expr {$track(MID_LOW) - 0.33}] [expr {$x + 0.53}] [expr {$track(MID_LOW) + 0.33}]
    } else {
        place ${leaf}_re [expr {$x - 1.25}] [expr {$yq - 10.2}]
        rect metal1 [expr {$x + 0.1}] [expr {$yq - 9.0}] [expr {$x + 0.7}] [expr {$yq - 3.5}]
        vias {1 2} [expr {$x - 1.0}] [expr {$yq - 11.25}] [expr {$x + 1.0}] [expr {$yq - 10.95}]
    }
    incr index
}

# substrate ties on every ring side
for {set side 0} {$side <= 12} {incr side} {
    set x [expr {$x0 - 2.9 + $side * $pitch}]
    place ${leaf}_ptap [expr {$x - 0.25}] [expr {$yq - 2.5}]
    rect metal1 [expr {$x - 0.15}] [expr {$yq - 2.2}] [expr {$x + 0.15}] [expr {$yq - 1.6}]
    via $x [expr {$yq - 1.9}] {1 2}
}

# emitter resistors' ground ends
rect metal1 [expr {$x0 - 1.3}] [expr {$yq - 11.4}] [expr {$x0 + 11 * $pitch + 1.3}] [expr {$yq - 10.35}]

# group tracks
rect metal2 5.9 [expr {$track(VBB_G) - 0.5}] 75.4 [expr {$track(VBB_G) + 0.5}]
rect metal2 [expr {$x0 + $pitch - 0.5}] [expr {$track(MID) - 0.5}] 80.4 [expr {$track(MID) + 0.5}]
rect metal2 [expr {$x0 + 2 * $pitch - 0.5}] [expr {$track(COL) - 0.5}] 80.4 [expr {$track(COL) + 0.5}]
rect metal2 1.8 [expr {$track(BR) - 0.21}] [expr {$x0 + 11 * $pitch}] [expr {$track(BR) + 0.21}]
rect metal2 [expr {$x0 + $pitch - 1.0}] [expr {$track(RB) - 0.21}] 79.5 [expr {$track(RB) + 0.21}]
rect metal2 [expr {$x0 + 2 * $pitch - 1.0}] [expr {$track(CBR) - 0.21}] 78.8 [expr {$track(CBR) + 0.21}]
rect metal2 [expr {$x0 + 2 * $pitch - 0.5}] [expr {$track(MID_LOW) - 0.5}] 78.0 [expr {$track(MID_LOW) + 0.5}]

# ---------------------------------------------------------------- group joins
# MID tracks joined past the row
rect metal1 76.3 $track(MID_LOW) 78.0 $track(MID)
vias 1 76.4 [expr {$track(MID_LOW) - 0.33}] 77.9 [expr {$track(MID_LOW) + 0.33}]
vias 1 76.4 [expr {$track(MID) - 0.33}] 77.9 [expr {$track(MID) + 0.33}]

# VBB tracks joined at both ends, between the mirror's drain vias
foreach x {6.0 73.5} {
    rect metal1 $x $track(VBB_G) [expr {$x + 1.8}] $track(VBB)
    foreach y [list $track(VBB_G) $track(VBB)] {
        vias 1 [expr {$x + 0.05}] [expr {$y - 0.33}] [expr {$x + 1.75}] [expr {$y + 0.33}]
    }
}

# replica's left-edge ports
foreach {net x y} {CBR 78.65 67.5 RB 79.35 66.8 VBB_S 80.05 64.7} {
    set from $track($net)
    rect metal1 [expr {$x - 0.15}] [expr {min($from, $y)}] [expr {$x + 0.15}] [expr {max($from, $y)}]
    via $x $from
    via $x $y
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] 80.4 [expr {$y + 0.21}]
}

# RBR from VBB to the reference bases
place ${leaf}_rbr 1.5 59.68
via 2.0 $track(BR)
rect metal1 1.85 70.1 2.15 $track(VBB)
via 2.0 $track(VBB)

# The replica's base path starts from VBB at RBR, where the pin and the
# reference bases take it, on a line of its own. Taken from the far end of
# the reference collectors' track it would read 3 % high against the cells.
rect metal1 2.48 70.01 3.2 70.31
rect metal1 2.9 $track(VBB_S) 3.2 70.31
via 3.05 $track(VBB_S)
rect metal2 2.84 [expr {$track(VBB_S) - 0.21}] 80.26 [expr {$track(VBB_S) + 0.21}]

# ---------------------------------------------------------------- ISUM and IREF
rect metal1 0.3 51.95 0.7 73.7
via 0.5 51.95
rect metal2 0.29 51.74 2.4 52.16
via 0.5 73.7
rect metal2 0.29 73.49 1.4 73.91
rect metal2 0.8 0.0 1.2 27.66

# ---------------------------------------------------------------- capacitors
# CV (VCAS) and CBR have their bottom plates on VSS, joined on Metal5 and
# taken down to Metal3 at CV's left edge. Each top plate comes down to
# Metal2 through a stack that leaves a hole in the ground plane.
place ${leaf}_cv  100.0 4.0
place ${leaf}_cbr 142.0 4.0
rect metal5 97.0 6.0 100.0 38.5
rect metal5 136.5 5.0 142.0 10.0
vias {3 4} 97.25 6.25 98.95 38.25
rect metal3 96.0 6.0 99.2 38.5

# top-plate stacks of CV and CBR
foreach {x y top} {131.0 44.0 40.5 143.5 18.5 15.5} {
    rect metal6 [expr {$x - 1.0}] [expr {$top - 0.5}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    vias {2 3 4} [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
}

# VCAS from CV to the divider and the replica's cascode switch
rect metal2 131.0 43.79 158.0 44.21
rect metal1 157.5 44.0 158.0 79.0
via 157.75 44.0
via 157.75 56.2
rect metal2 155.0 55.99 157.75 56.41
via 157.75 79.0
rect metal2 122.5 78.79 160.0 79.21

# CBR from the cap to the replica's track
rect metal2 135.3 18.29 143.5 18.71
rect metal1 135.35 18.5 135.65 67.5
via 135.5 18.5
via 135.5 67.5
rect metal2 131.5 67.29 135.71 67.71

# ---------------------------------------------------------------- supply
# VCC bus extended to the replica's supply ports
rect metal2 125.0 85.8 157.0 88.2
rect metal1 156.3 55.5 156.8 87.0
via 156.55 55.5
rect metal2 155.0 55.29 156.55 55.71
via 156.55 87.0

# ---------------------------------------------------------------- ground
# Metal3 over the group joins the DAC's plane below and the replica's
# strip to the right; a strap takes it up to the divider's diodes.
rect metal3 3.0 51.5 76.5 67.8
rect metal3 76.5 55.5 86.0 57.5
rect metal3 110.0 57.0 112.0 77.4

# ---------------------------------------------------------------- pins
# Signals on Metal2 at the edges, VSS on Metal3 where the plane can be met.
proc pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name c metal2
    port make
}
pin IREF 0.8 0.0 1.2 0.4
foreach {name x} {TRIM0 80.965 TRIM1 83.965 TRIM2 86.965 TRIM3 90.38} {
    rect metal2 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] 2.4
    pin $name [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] 0.4
}
rect metal2 0.0 71.9 1.0 73.1
pin VBB 0.0 71.9 0.4 73.1
rect metal2 155.0 65.19 160.0 65.61
pin TEST 159.6 65.19 160.0 65.61
rect metal2 155.0 53.0 160.0 55.0
pin IREP 159.6 53.0 160.0 55.0
pin VCAS 159.6 78.79 160.0 79.21
pin VCC 60.0 87.8 62.0 88.2
foreach {x y} {10 52 40 52 70 52 50 30} {
    rect metal3 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    label VSS c metal3
    port make
}

# ---------------------------------------------------------------- save
finish $leaf {npn re ptap rbr cv cbr}
quit -noprompt
