# ------------------------------------------------------------------------------
# vartwa_bias.tcl    PMOS mirror and VCAS divider of the bias generator
# ------------------------------------------------------------------------------

set leaf vartwa_bias

# Its devices procedure; the drawing procedures below replace common.tcl's.
source ../../layout/common.tcl

proc rect {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

proc place {name x y} {
    box values $x $y $x $y
    getcell $name child 0 0
}

# One cut of each listed via level, on 0.42 um pads of the metals it joins.
proc via {x y {levels 1}} {
    foreach level $levels {
        set upper [expr {$level + 1}]
        rect "metal$level metal$upper" [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# ---------------------------------------------------------------- kit devices
# MP1 is drawn as two halves of 33 fingers on either side of MP0.
set devices [list \
    "${leaf}_mp1 pmosHV w=330u l=1u ng=33" \
    "${leaf}_mp0 pmosHV w=40u l=1u ng=4" \
    "${leaf}_npn npn13G2 Nx=1" \
    "${leaf}_ptap ptap1 w=0.5u l=5u" \
    "${leaf}_r rppd w=1u l=3.99u b=0"]
devices $leaf $devices

# ---------------------------------------------------------------- PMOS mirror
# Even strips are sources on VCC and odd strips drains, at 1.38 um pitch.
set pitch 1.38
set mp0   46.84
set mp1b  53.66
set right 99.5
place ${leaf}_mp1 0 0
place ${leaf}_mp0 $mp0 0
place ${leaf}_mp1 $mp1b 0

# The well tap is painted as an HV tap, so that Magic draws its thick-oxide
# marker and the well encloses it by 0.62 um (NW.e1).
rect nwell -0.62 10.0 [expr {$right + 0.62}] 12.5
rect hvntap 0.5 10.8 [expr {$right - 0.5}] 11.8
rect hvntapc 0.6 10.9 [expr {$right - 0.6}] 11.7
rect metal1 0.0 10.9 $right 11.7

array set track {ISUM -1.3  VBB -2.5}
foreach {x0 fingers drain} [list 0 33 VBB $mp0 4 ISUM $mp1b 33 VBB] {
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$x0 + 0.15 + $strip * $pitch}]
        if {$strip % 2 == 0} {
            rect metal1 [expr {$x - 0.08}] 9.8 [expr {$x + 0.08}] 11.0
        } else {
            rect metal1 [expr {$x - 0.08}] $track($drain) [expr {$x + 0.08}] 0.2
            via $x $track($drain)
        }
    }
}

# gate bar, contact in the gap before MP0
rect poly 0.34 -0.65 [expr {$right - 0.34}] -0.18
set gate [expr {$mp0 - 0.5}]
rect pc [expr {$gate - 0.15}] -0.56 [expr {$gate + 0.15}] -0.26
rect metal1 [expr {$gate - 0.21}] $track(ISUM) [expr {$gate + 0.21}] -0.2
via $gate $track(ISUM)

# drain tracks and the VCC bus on the well tap
rect metal2 -3.0 [expr {$track(ISUM) - 0.21}] [expr {$mp0 + 6.0}] [expr {$track(ISUM) + 0.21}]
rect metal2 -3.0 [expr {$track(VBB) - 0.6}] $right [expr {$track(VBB) + 0.6}]
rect metal2 -3.0 10.8 121.0 13.2
for {set x 1.5} {$x < 99.0} {set x [expr {$x + 2.76}]} {
    rect via1 [expr {$x - 0.3}] 11.17 [expr {$x + 0.3}] 11.43
}

# ---------------------------------------------------------------- VCAS divider
# R1 from VCC to VCAS, R2 from VCAS to D1, then QD1 and QD2 as diodes.
set qy 4.0
set q1 106.0
set q2 [expr {$q1 + 5.8}]
place ${leaf}_npn $q1 $qy
place ${leaf}_npn $q2 $qy
foreach x [list [expr {$q1 - 2.9}] [expr {$q1 + 2.9}] [expr {$q2 + 2.9}]] {
    place ${leaf}_ptap [expr {$x - 0.25}] [expr {$qy - 2.5}]
    rect metal1 [expr {$x - 0.15}] [expr {$qy - 2.2}] [expr {$x + 0.15}] [expr {$qy - 1.6}]
    via $x [expr {$qy - 1.9}] {1 2}
}
foreach q [list $q1 $q2] {
    # collector and base joined on the left
    rect metal1 [expr {$q - 1.6}] [expr {$qy - 1.26}] [expr {$q - 1.2}] [expr {$qy + 1.25}]
    rect metal1 [expr {$q - 1.6}] [expr {$qy + 1.01}] [expr {$q - 0.9}] [expr {$qy + 1.25}]
    rect metal1 [expr {$q - 1.6}] [expr {$qy - 1.26}] [expr {$q - 0.9}] [expr {$qy - 1.02}]
}

# QD1 emitter to QD2 collector and base (D2)
rect metal2 [expr {$q1 + 0.5}] [expr {$qy - 0.3}] [expr {$q2 - 1.2}] [expr {$qy + 0.3}]
via [expr {$q2 - 1.4}] $qy

# QD2 emitter to ground
rect via2 [expr {$q2 - 0.4}] [expr {$qy - 0.3}] [expr {$q2 + 0.4}] [expr {$qy + 0.3}]
rect metal3 [expr {$q2 - 0.6}] [expr {$qy - 0.5}] [expr {$q2 + 0.6}] [expr {$qy + 0.5}]
rect metal3 [expr {$q1 - 3.2}] [expr {$qy - 2.2}] [expr {$q2 + 3.2}] [expr {$qy - 1.6}]
rect metal3 [expr {$q2 - 0.6}] [expr {$qy - 2.2}] [expr {$q2 + 0.6}] [expr {$qy + 0.5}]

set rx 118.0
place ${leaf}_r $rx 6.0
place ${leaf}_r $rx -2.0

# VCC to R1
rect metal1 [expr {$rx + 0.02}] 10.12 [expr {$rx + 0.98}] 11.4
rect via1 [expr {$rx + 0.37}] 10.97 [expr {$rx + 0.63}] 11.23

# VCAS between R1 and R2
rect metal1 [expr {$rx + 0.02}] 2.12 [expr {$rx + 0.98}] 5.87

# D1 from R2 under both HBTs to QD1
rect metal1 [expr {$q1 - 1.6}] -2.6 [expr {$rx + 0.98}] -2.13
rect metal1 [expr {$q1 - 1.6}] -2.6 [expr {$q1 - 1.2}] [expr {$qy - 1.26}]

# ---------------------------------------------------------------- ports
rect metal2 -3.0 [expr {$track(ISUM) - 0.21}] -2.6 [expr {$track(ISUM) + 0.21}]
label ISUM c metal2
port make
rect metal2 -3.0 [expr {$track(VBB) - 0.6}] -2.6 [expr {$track(VBB) + 0.6}]
label VBB c metal2
port make
rect metal2 -3.0 10.8 -2.6 13.2
label VCC c metal2
port make
via [expr {$rx + 0.5}] 4.0
rect metal2 [expr {$rx + 0.29}] 3.79 [expr {$rx + 0.71}] 4.21
label VCAS c metal2
port make
rect metal3 [expr {$q2 - 0.6}] [expr {$qy - 0.5}] [expr {$q2 + 0.6}] [expr {$qy + 0.5}]
label VSS c metal3
port make

# ---------------------------------------------------------------- save
save $leaf
foreach device {mp1 mp0 npn ptap r} {
    load ${leaf}_$device
    save ${leaf}_$device
}
quit -noprompt
