# ------------------------------------------------------------------------------
# vartwa_dcblock.tcl    Port DC block, three MIM units
# ------------------------------------------------------------------------------

set leaf  vartwa_dcblock
set unit  69.9
set pitch [expr {$unit + 1.2}]
set right [expr {2 * $pitch + $unit}]

source ../../layout/common.tcl

# ---------------------------------------------------------------- kit devices
set devices [list \
    "${leaf}_c1 cmim w=${unit}u l=${unit}u" \
    "${leaf}_c2 cmim w=${unit}u l=${unit}u" \
    "${leaf}_c3 cmim w=${unit}u l=${unit}u"]
devices $leaf $devices

# ---------------------------------------------------------------- MIM units
# The bottom plates abut into one Metal5 plate on node B, the line side.
foreach index {1 2 3} {
    place ${leaf}_c$index [expr {($index - 1) * $pitch}] 0
}

# ---------------------------------------------------------------- top plate bridges
# TopMetal1 inside a unit reads 0.3 um in from the MIM edge, so every
# TopMetal1 joint overlaps a unit by 1 um.
foreach index {1 2} {
    set x [expr {$index * $pitch - 1.2}]
    rect metal6 [expr {$x - 1.0}] 0 [expr {$x + 2.2}] $unit
}

# ---------------------------------------------------------------- port A
rect metal6 -2.0 0 1.0 $unit

# ---------------------------------------------------------------- port B
# The bottom plate runs on past the last unit to a TopVia1 field, which
# keeps 1.64 um of TopMetal1 space from the top plate.
rect metal5 [expr {$right + 0.6}] -0.6 [expr {$right + 8.0}] [expr {$unit + 0.6}]
rect metal6 [expr {$right + 1.7}] 0 [expr {$right + 8.0}] $unit
rect via5 [expr {$right + 2.2}] 0.5 [expr {$right + 7.5}] [expr {$unit - 0.5}]

# ---------------------------------------------------------------- ports
rect metal6 -2.0 0 -1.5 $unit
label A c metal6
port make
rect metal6 [expr {$right + 7.5}] 0 [expr {$right + 8.0}] $unit
label B c metal6
port make

# ---------------------------------------------------------------- save
finish $leaf {c1 c2 c3}
quit -noprompt
