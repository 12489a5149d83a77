# ------------------------------------------------------------------------------
# vartwa_dac.tcl    Trim DAC array with the IREF input diode
# ------------------------------------------------------------------------------

set leaf vartwa_dac

source ../../layout/common.tcl

# ---------------------------------------------------------------- kit devices
set devices [list \
    "${leaf}_unit nmosHV w=0.86u l=4u ng=1" \
    "${leaf}_s0 nmosHV w=2u l=0.45u ng=1" \
    "${leaf}_s1 nmosHV w=4u l=0.45u ng=1" \
    "${leaf}_s2 nmosHV w=8u l=0.45u ng=1" \
    "${leaf}_s3 nmosHV w=16u l=0.45u ng=2" \
    "${leaf}_tap ptap1 w=88u l=1u"]
devices $leaf $devices

# ---------------------------------------------------------------- unit array
# Unit fingers of 0.86 um / 4 um: A is the IREF diode MN0, B the always-on
# leg MB, 0 to 3 the binary legs M0 to M3, D a dummy. The array is point
# symmetric but for the one pair of M0 and an MB finger at its centre.
set plan {
    "D A B A 3 A B 2 B A 3 A B A D"
    "D B A 3 A 2 A 0 1 A 3 A B B D"
    "D B B A 3 A 1 B A 2 A 3 A B D"
    "D A B A 3 A B 2 B A 3 A B A D"
}
set pitch  6.1
set rowpit 7.3
set last   [expr {14 * $pitch}]

# Sources go down to VSS or S0..S3, drains up to ISUM or IREF, and the
# gates sit on a poly bar that a riser in the middle gap takes to IREF.
array set track {
    VSS  -1.2   S0  -1.9   S1  -2.6   S2  -3.3   S3  -4.0
    ISUM  1.75  IREF 2.45
}

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $rowpit}]
    set column 0
    foreach unit [lindex $plan $row] {
        set x [expr {$column * $pitch}]
        place ${leaf}_unit $x $y
        set source [expr {$x + 0.15}]
        set drain  [expr {$x + 4.53}]
        if {$unit eq "D"} {
            # dummy: gate, source and drain on VSS
            rect poly [expr {$x + 0.34}] [expr {$y - 0.65}] [expr {$x + 4.34}] [expr {$y - 0.18}]
            rect pc [expr {$x + 1.5}] [expr {$y - 0.56}] [expr {$x + 1.8}] [expr {$y - 0.26}]
            rect metal1 [expr {$x + 0.07}] [expr {$y - 0.6}] [expr {$x + 1.84}] [expr {$y - 0.22}]
            rect metal1 [expr {$x + 0.07}] [expr {$y + 0.86}] [expr {$x + 4.61}] [expr {$y + 1.2}]
            rect metal1 [expr {$x + 0.07}] [expr {$y + $track(VSS)}] [expr {$x + 0.23}] [expr {$y + 1.2}]
            rect metal1 [expr {$x + 4.45}] [expr {$y + 0.86}] [expr {$x + 4.61}] [expr {$y + 1.2}]
            via $source [expr {$y + $track(VSS)}]
        } else {
            set net [expr {$unit in {A B} ? "VSS" : "S$unit"}]
            rect metal1 [expr {$x + 0.07}] [expr {$y + $track($net)}] [expr {$x + 0.23}] [expr {$y + 0.1}]
            via $source [expr {$y + $track($net)}]
            set net [expr {$unit eq "A" ? "IREF" : "ISUM"}]
            rect metal1 [expr {$x + 4.45}] [expr {$y + 0.76}] [expr {$x + 4.61}] [expr {$y + $track($net)}]
            via $drain [expr {$y + $track($net)}]
        }
        incr column
    }

    # gate bar and its riser to IREF
    rect poly [expr {$pitch + 0.34}] [expr {$y - 0.65}] [expr {13 * $pitch + 4.34}] [expr {$y - 0.18}]
    set riser [expr {7 * $pitch + 5.4}]
    rect pc [expr {$riser - 0.15}] [expr {$y - 0.56}] [expr {$riser + 0.15}] [expr {$y - 0.26}]
    rect metal1 [expr {$riser - 0.21}] [expr {$y - 0.62}] [expr {$riser + 0.21}] [expr {$y + $track(IREF)}]
    via $riser [expr {$y + $track(IREF)}]

    # tracks
    foreach net {VSS S0 S1 S2 S3 ISUM IREF} {
        set x1 [expr {$net eq "IREF" ? -2.2 : $net eq "ISUM" ? -1.1 : -0.2}]
        set x2 [expr {$net in {S0 S1 S2 S3} ? $last + 7.8 : $last + 5.0}]
        rect metal2 $x1 [expr {$y + $track($net) - 0.21}] $x2 [expr {$y + $track($net) + 0.21}]
    }
    foreach x {10 40 70} { via $x [expr {$y + $track(VSS)}] 2 }
}

# ---------------------------------------------------------------- row buses
set top [expr {3 * $rowpit}]
rect metal1 -1.0 $track(ISUM) -0.6 [expr {$top + $track(ISUM) + 3.5}]
rect metal1 -1.8 $track(ISUM) -1.4 [expr {$top + $track(IREF)}]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $rowpit}]
    via -0.8 [expr {$y + $track(ISUM)}]
    via -1.6 [expr {$y + $track(IREF)}]
}
array set wire {S0 -10.6  S1 -9.9  S2 -9.2  S3 -8.5}
foreach net {S0 S1 S2 S3} offset {5.6 6.2 6.8 7.4} {
    set bus($net) [expr {$last + $offset}]
}
foreach net {S0 S1 S2 S3} {
    rect metal1 [expr {$bus($net) - 0.15}] $wire($net) [expr {$bus($net) + 0.15}] [expr {$top + $track($net)}]
    for {set row 0} {$row < 4} {incr row} {
        via $bus($net) [expr {$row * $rowpit + $track($net)}]
    }
}

# ---------------------------------------------------------------- switches
# Drain up to the leg's source bus, source up to Metal3, gate down to the
# TRIM pin.
set sy -20.0
foreach {net cell x h fingers} [list \
        S0 s0 [expr {$last - 8.0}] 2 1 \
        S1 s1 [expr {$last - 5.0}] 4 1 \
        S2 s2 [expr {$last - 2.0}] 8 1 \
        S3 s3 [expr {$last + 1.0}] 8 2] {
    place ${leaf}_$cell $x $sy
    set top [expr {$sy + $h}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + 0.15 + $strip * 0.83}]
        if {$strip % 2 == 0} {
            rect metal1 [expr {$sx - 0.08}] [expr {$top - 0.2}] [expr {$sx + 0.08}] [expr {$top + 0.5}]
            via $sx [expr {$top + 0.5}] {1 2}
        } else {
            rect metal1 [expr {$sx - 0.08}] [expr {$top - 0.2}] [expr {$sx + 0.08}] $wire($net)
            via $sx $wire($net)
            rect metal2 [expr {$sx - 0.21}] [expr {$wire($net) - 0.21}] [expr {$bus($net) + 0.21}] [expr {$wire($net) + 0.21}]
            via $bus($net) $wire($net)
        }
    }
    # gate bar, contact and pin stub
    set gx [expr {$x + 0.34 + ($fingers - 1) * 0.415 + 0.225}]
    rect poly [expr {$x + 0.34}] [expr {$sy - 0.7}] [expr {$x + 0.79 + ($fingers - 1) * 0.83}] [expr {$sy - 0.18}]
    rect pc [expr {$gx - 0.15}] [expr {$sy - 0.6}] [expr {$gx + 0.15}] [expr {$sy - 0.3}]
    rect metal1 [expr {$gx - 0.21}] [expr {$sy - 0.64}] [expr {$gx + 0.21}] [expr {$sy - 0.26}]
    rect metal1 [expr {$gx - 0.21}] [expr {$sy - 1.6}] [expr {$gx + 0.21}] [expr {$sy - 0.26}]
    via $gx [expr {$sy - 1.4}]
    rect metal2 [expr {$gx - 0.25}] [expr {$sy - 3.0}] [expr {$gx + 0.25}] [expr {$sy - 1.19}]
    set pin([string map {S TRIM} $net]) $gx
}

# ---------------------------------------------------------------- substrate
# Strips below and above the array keep every NMOS within 20 um of a tie.
foreach {x0 y} [list -2.0 -7.5 0.5 [expr {3 * $rowpit + 4.0}]] {
    place ${leaf}_tap $x0 $y
    foreach x {5 35 65} {
        rect via1 [expr {$x - 0.3}] [expr {$y + 0.37}] [expr {$x + 0.3}] [expr {$y + 0.63}]
        rect metal2 [expr {$x - 0.4}] [expr {$y + 0.25}] [expr {$x + 0.4}] [expr {$y + 0.75}]
        rect via2 [expr {$x - 0.3}] [expr {$y + 0.37}] [expr {$x + 0.3}] [expr {$y + 0.63}]
    }
}

# ---------------------------------------------------------------- ground
# Metal3 over the part, with slits every 22 um (Slt.c).
set ground(top) [expr {3 * $rowpit + 5.0}]
rect metal3 -0.2 -19.0 [expr {$last + 8.0}] $ground(top)
foreach x {22 44 66} {
    box values $x -17.0 [expr {$x + 1.0}] [expr {$ground(top) - 2.0}]
    erase metal3
}

# ---------------------------------------------------------------- ports
rect metal2 -1.0 [expr {3 * $rowpit + $track(ISUM) + 3.1}] -0.6 [expr {3 * $rowpit + $track(ISUM) + 3.5}]
rect metal1 -1.0 [expr {3 * $rowpit + $track(ISUM) + 3.1}] -0.6 [expr {3 * $rowpit + $track(ISUM) + 3.5}]
rect via1 -0.93 [expr {3 * $rowpit + $track(ISUM) + 3.17}] -0.67 [expr {3 * $rowpit + $track(ISUM) + 3.43}]
label ISUM c metal2
port make
rect metal2 -2.2 [expr {$track(IREF) - 0.21}] -1.8 [expr {$track(IREF) + 0.21}]
label IREF c metal2
port make
foreach net {TRIM0 TRIM1 TRIM2 TRIM3} {
    rect metal2 [expr {$pin($net) - 0.25}] [expr {$sy - 3.0}] [expr {$pin($net) + 0.25}] [expr {$sy - 2.6}]
    label $net c metal2
    port make
}
rect metal3 10 10 11 11
label VSS c metal3
port make

# ---------------------------------------------------------------- save
finish $leaf {unit s0 s1 s2 s3 tap}
quit -noprompt
