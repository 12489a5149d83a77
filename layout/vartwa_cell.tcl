# ------------------------------------------------------------------------------
# vartwa_cell.tcl    Cascode gain cell of one line section
# ------------------------------------------------------------------------------

set leaf   vartwa_cell
set width  29.2
set height 72.0

source ../../layout/common.tcl

# ---------------------------------------------------------------- kit devices
set devices [list \
    "${leaf}_npn npn13G2 Nx=8" \
    "${leaf}_rb rppd w=6.4u l=0.865u b=0" \
    "${leaf}_re rppd w=20u l=0.975u b=0" \
    "${leaf}_rcb rppd w=1u l=1.590u b=0" \
    "${leaf}_rdmp rsil w=5u l=0.5u b=0" \
    "${leaf}_cpb cmim w=8.8u l=8.8u" \
    "${leaf}_ccb cmim w=20u l=20u" \
    "${leaf}_cpc cmim w=10.5u l=10.5u" \
    "${leaf}_ce cmim w=18.5u l=15.8u" \
    "${leaf}_rce rppd w=12u l=0.500u b=0" \
    "${leaf}_tap ptap1 w=18.25u l=0.5u"]
devices $leaf $devices

# ---------------------------------------------------------------- placement
# Q1 and Q2 share one side of their substrate rings, and the ptap1 on
# that side ties both (the PCell's ring has no contacts).
set qx  4.925
set q1y 20.33
set q2y [expr {$q1y + 6.21}]

place ${leaf}_cpb  1.0  1.0
place ${leaf}_re   1.4  11.5
place ${leaf}_rb   6.4  14.4
place ${leaf}_npn  $qx  $q1y
place ${leaf}_npn  $qx  $q2y
place ${leaf}_tap  [expr {$qx - 2.65}] [expr {$q1y + 3.08}]
place ${leaf}_rdmp 1.4  33.0
place ${leaf}_rcb  20.0 35.2
place ${leaf}_ccb  1.4  40.0
# CPC's Metal5 plate, on VSS, stands 0.6 um above CCB's, on CBD: both plates
# are wider than 10 um and run side by side for more than 10 um (rule M5.f).
place ${leaf}_cpc  7.07 61.8
place ${leaf}_ce   6.8  11.6
place ${leaf}_rce  13.7 14.4

# ---------------------------------------------------------------- ground plane
# The cell carries its share of the macro's ground plane on Metal3 and
# Metal4, cut open around each via stack of another net.
rect {metal3 metal4} 0 0 $width $height

# ---------------------------------------------------------------- base input B
rect metal6 1.0 0 9.25 9.25
rect metal6 1.0 9.0 5.4 17.6
stack 1 6 1.4 13.6 4.8 17.0
rect metal1 4.6 13.9 6.6 14.3

# ---------------------------------------------------------------- base node BI
rect metal1 6.5 15.38 12.7 19.3

# ---------------------------------------------------------------- emitter E
rect metal2 1.42 12.55 21.38 13.2
rect metal2 6.2 13.2 13.2 18.3
rect metal2 4.0 18.3 18.8 19.9
rect via1 1.6 12.655 21.2 12.855

# ---------------------------------------------------------------- cascode node MID
# The vias sit 1 um above the emitter stripe, to keep MID's Metal2 off E.
rect metal1 4.0 21.35 18.8 22.9
rect metal2 4.0 22.35 18.8 26.0
rect via1 4.2 22.5 18.6 22.7

# ---------------------------------------------------------------- collector C
# C leaves on TopMetal2, which passes over the cascode-base bypass.
rect metal1 4.0 27.56 18.8 29.3
rect metal2 4.0 28.75 18.8 30.8
rect via1 4.2 28.9 18.6 29.1
stack 2 7 9.1 28.75 13.7 32.2
rect metal7 9.1 28.75 13.7 $height
rect metal6 7.4 62.6 15.4 70.6
rect via6 9.47 64.7 13.33 68.56

# ---------------------------------------------------------------- cascode base CB
# The path from Q2's base to its bypass is as wide as the neighbours allow:
# its resistance damps the bypass, and above about 5 ohm the cascode's
# output conductance turns negative near 35 GHz (design notes, section 4).
rect metal1 18.8 25.28 22.4 25.52
rect metal1 19.4 24.6 22.6 25.52
rect metal1 21.0 24.6 22.6 32.2
rect metal1 21.6 32.2 22.6 37.3
rect metal1 17.6 36.85 22.6 37.9
stack 1 6 14.4 35.6 17.8 39.0
rect metal6 14.4 35.6 17.8 45.0

# ---------------------------------------------------------------- damping node CBD
# A tall Metal1 strap feeds RDMP's contact row over its whole width.
rect metal1 1.42 33.7 19.4 35.3
rect metal1 7.0 35.3 10.4 35.6
stack 1 5 7.0 35.6 10.4 39.0
rect metal5 7.0 39.0 10.4 39.6

# ---------------------------------------------------------------- cascode bias VCAS
# A full-width Metal2 track, so that the row's VCAS bus runs straight through.
rect metal2 0 34.6 $width 35.2
rect via1 20.15 34.82 20.85 35.02

# ---------------------------------------------------------------- emitter peaking E, PK
# CE lies over RE and Q1, its top plate on E and its bottom plate on PK. E
# reaches the top plate through a stack beyond the plate's right edge, and
# RCE's upper row reaches the bottom plate through a stack under it.
rect metal2 18.8 17.6 28.7 21.8
stack 2 6 26.2 17.6 28.7 21.8
rect metal6 24.6 17.6 26.2 21.8
stack 1 5 20.0 14.9 25.5 16.6

# RCE's lower row to ground: vias to the plane, and a strap down to RE's
# ground row, which runs on under it
rect {metal1 metal2} 13.72 13.97 18.2 14.33
rect via1 13.9 14.05 18.0 14.25
rect via2 13.9 14.05 18.0 14.25
rect metal1 21.6 11.0 25.68 14.33

# ---------------------------------------------------------------- ground VSS
# RE and RDMP contact rows; RE's row runs on under RCE's strap, with its own
# cuts beyond RE's end
rect {metal1 metal2} 1.42 11.0 25.68 11.45
foreach {x1 x2} {1.6 21.2 21.6 25.5} {
    rect {via1 via2 via3} $x1 11.12 $x2 11.32
}

rect {metal1 metal2} 1.42 32.52 21.38 32.92
rect via1 1.6 32.62 21.2 32.82
rect via2 1.6 32.62 7.5 32.82
rect via2 15.3 32.62 21.2 32.82

# substrate tie
rect metal1 0.3 23.5 2.5 23.82
rect {metal1 metal2} 0.3 22.9 1.3 24.4
rect via1 0.45 23.05 1.15 24.25
rect via2 0.45 23.05 1.15 24.25

# MIM bottom plates
rect metal5 9.2 0.4 13.8 9.85
rect via4 10.4 1.0 13.4 9.25
rect via3 10.4 1.0 13.4 9.25

rect metal5 1.0 61.7 6.6 71.56
rect via4 1.4 62.3 5.0 70.96
rect via3 1.4 62.3 5.0 70.96

# ---------------------------------------------------------------- ports
rect metal6 1.0 0 9.25 0.5
label B c metal6
port make
rect metal7 9.1 [expr {$height - 0.5}] 13.7 $height
label C c metal7
port make
rect metal2 [expr {$width - 0.5}] 34.6 $width 35.2
label VCAS c metal2
port make
rect metal3 0 0 1.0 1.0
label VSS c metal3
port make

# ---------------------------------------------------------------- save
finish $leaf {npn rb re rcb rdmp cpb ccb cpc ce rce tap}
quit -noprompt
