# ------------------------------------------------------------------------------
# vartwa_replica.tcl    Replica switches, TEST inverter and IREP gate drive
# ------------------------------------------------------------------------------

set leaf vartwa_replica

source ../../layout/common.tcl

# ---------------------------------------------------------------- kit devices
set devices [list \
    "${leaf}_n1 nmosHV w=1u l=0.45u ng=1" \
    "${leaf}_s1 nmosHV w=10u l=0.45u ng=2" \
    "${leaf}_ng nmosHV w=1u l=10u ng=1" \
    "${leaf}_p2 pmosHV w=2u l=0.45u ng=1" \
    "${leaf}_s3 pmosHV w=4u l=0.45u ng=1" \
    "${leaf}_s5 pmosHV w=40u l=0.45u ng=8" \
    "${leaf}_rrb rppd w=1u l=6.045u b=0" \
    "${leaf}_tap ptap1 w=40u l=1u"]
devices $leaf $devices

# ---------------------------------------------------------------- tracks
# Drains and gates go up to the upper tracks and sources down to the lower
# ones. VSS sources go straight up to Metal3.
array set track {
    VBB 6.6  TEST 7.3  TESTB 8.0  RB 8.7  CBR 9.4  IREP_OFF 10.1  VCC 10.8
    MID 11.75  COL 13.0
    RBS -1.2  VCAS -1.9  VCC_LOW -2.6  IREP -3.6
}
set wide {MID COL IREP}

# ---------------------------------------------------------------- devices
# name cell x height length fingers even-strip odd-strip gate
set table {
    S2   n1 0.0   1  0.45 1 VSS      RB       TESTB
    S4   n1 2.6   1  0.45 1 VSS      CBR      TESTB
    S7   n1 5.2   1  0.45 1 VSS      MID      TESTB
    S6   n1 7.8   1  0.45 1 VSS      COL      IREP_OFF
    S1   s1 10.4  5  0.45 2 RBS      VBB      TEST
    MNI  n1 13.9  1  0.45 1 VSS      TESTB    TEST
    MNG2 ng 16.5  1  10   1 VSS      IREP_MID VCC
    MNG1 ng 28.7  1  10   1 IREP_MID IREP_OFF TEST
    MPI  p2 42.1  2  0.45 1 VCC_LOW  TESTB    TEST
    S3   s3 45.4  4  0.45 1 VCAS     CBR      TESTB
    MPG1 p2 52.4  2  0.45 1 IREP     IREP_OFF TEST
    MPG2 p2 55.7  2  0.45 1 IREP     IREP_OFF VCC
    S5   s5 59.0  5  0.45 8 IREP     COL      IREP_OFF
}

foreach {name cell x h l fingers even odd gate} $table {
    place ${leaf}_$cell $x 0
    set pitch [expr {$l + 0.38}]
    set half  [expr {$name eq "S5" ? 0.225 : 0.08}]
    set cuts  [expr {$name eq "S5" ? 2 : 1}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + 0.15 + $strip * $pitch}]
        set net [expr {$strip % 2 ? $odd : $even}]
        if {$net eq "IREP_MID"} {
            rect metal1 [expr {$sx - 0.08}] -0.6 [expr {$sx + 0.08}] 0.2
        } elseif {$strip % 2} {
            rect metal1 [expr {$sx - $half}] [expr {$h - 0.2}] [expr {$sx + $half}] $track($net)
            via $sx $track($net) 1 $cuts
        } elseif {$net eq "VSS"} {
            rect metal1 [expr {$sx - 0.08}] -0.4 [expr {$sx + 0.08}] 0.2
            via $sx -0.4 {1 2}
        } else {
            rect metal1 [expr {$sx - $half}] $track($net) [expr {$sx + $half}] 0.2
            via $sx $track($net) 1 $cuts
        }
        if {$name eq "S5"} {
            rect metal1 [expr {$sx - $half}] 0 [expr {$sx + $half}] $h
        }
    }

    # gate contact to the left, over the source side
    set gates [expr {$x + 0.34 + $l + ($fingers - 1) * $pitch}]
    rect poly [expr {$x - 0.35}] [expr {$h + 0.15}] $gates [expr {$h + 0.8}]
    rect pc [expr {$x - 0.25}] [expr {$h + 0.4}] [expr {$x + 0.05}] [expr {$h + 0.7}]
    rect metal1 [expr {$x - 0.31}] [expr {$h + 0.34}] [expr {$x + 0.11}] [expr {$h + 0.76}]
    rect metal1 [expr {$x - 0.25}] [expr {$h + 0.34}] [expr {$x + 0.05}] $track($gate)
    via [expr {$x - 0.1}] $track($gate)
}

# IREP_MID joins MNG2 and MNG1 below the devices.
rect metal1 26.95 -0.6 28.93 -0.3

# ---------------------------------------------------------------- wells
# HV taps are painted, so that Magic draws their thick-oxide marker.
foreach {x1 x2 top tap net} {41.3 49.7 4.7 48.3 VCC_LOW 51.7 69.3 5.7 67.8 IREP} {
    rect nwell $x1 -0.7 $x2 $top
    rect hvntap $tap 0.5 [expr {$tap + 0.7}] 3.5
    rect hvntapc [expr {$tap + 0.1}] 0.6 [expr {$tap + 0.6}] 3.4
    rect metal1 [expr {$tap + 0.1}] $track($net) [expr {$tap + 0.6}] 3.4
    via [expr {$tap + 0.35}] $track($net)
}

# ---------------------------------------------------------------- RRB
place ${leaf}_rrb -3.5 0
rect metal1 -3.15 $track(RBS) -2.85 -0.2
via -3.0 $track(RBS)
rect metal1 -3.15 6.3 -2.85 $track(RB)
via -3.0 $track(RB)

# ---------------------------------------------------------------- track metal
# Each track runs from its first to its last device, and on to x = -5 on
# the group side or to x = 70 on the supply side.
array set span {
    VBB {-5 11.7}  TEST {10.0 70}  TESTB {-0.4 46.6}  RB {-5 1.3}  CBR {-5 46.7}
    IREP_OFF {7.4 59.2}  VCC {16.1 70}  MID {-5 6.5}  COL {-5 65.3}
    RBS {-3.3 12.5}  VCAS {45.3 70}  VCC_LOW {42.0 70}  IREP {52.3 70}
}
foreach net [array names span] {
    lassign $span($net) x1 x2
    set width [expr {$net in $wide ? 0.5 : 0.21}]
    rect metal2 $x1 [expr {$track($net) - $width}] $x2 [expr {$track($net) + $width}]
}

# IREP carries the whole replica current in test mode, up to 2.6 mA at the
# fast corner on code 15, so its track is widened to 2 um downwards.
rect metal2 52.3 [expr {$track(IREP) - 1.5}] 70.0 [expr {$track(IREP) - 0.5}]

# ---------------------------------------------------------------- supply
rect metal1 69.2 $track(VCC_LOW) 69.5 $track(VCC)
via 69.35 $track(VCC_LOW)
via 69.35 $track(VCC)

# ---------------------------------------------------------------- ground
place ${leaf}_tap -2.0 -2.8
rect metal3 -0.5 -2.8 30.0 -0.1
foreach x {2 14 26} { via $x -2.3 {1 2} }

# ---------------------------------------------------------------- ports
foreach net {VBB RB CBR MID COL} {
    set width [expr {$net in $wide ? 0.5 : 0.21}]
    rect metal2 -5.0 [expr {$track($net) - $width}] -4.6 [expr {$track($net) + $width}]
    label $net c metal2
    port make
}
foreach {net name} {TEST TEST VCC VCC VCAS VCAS VCC_LOW VCC IREP IREP} {
    set width [expr {$net in $wide ? 0.5 : 0.21}]
    set low [expr {$net eq "IREP" ? $track($net) - 1.5 : $track($net) - $width}]
    rect metal2 69.6 $low 70.0 [expr {$track($net) + $width}]
    label $name c metal2
    port make
}
rect metal3 0.0 -0.7 0.4 -0.1
label VSS c metal3
port make

# ---------------------------------------------------------------- save
finish $leaf {n1 s1 ng p2 s3 s5 rrb tap}
quit -noprompt
