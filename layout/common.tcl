# ------------------------------------------------------------------------------
# common.tcl    Drawing procedures shared by the layout scripts
# ------------------------------------------------------------------------------

proc rect {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

# A via stack from metal $low to metal $high on one pad, cut out of the
# ground plane with 1 um of clearance.
proc stack {low high x1 y1 x2 y2} {
    box values [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    erase metal3
    erase metal4
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.5 : $level == 6 ? 0.0 : 0.15}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# One cut of each listed via level on 0.42 um pads of the metals it joins,
# two cuts one above the other where cuts = 2.
proc via {x y {levels 1} {cuts 1}} {
    set half [expr {$cuts == 2 ? 0.33 : 0.13}]
    foreach level $levels {
        set upper [expr {$level + 1}]
        rect "metal$level metal$upper" [expr {$x - 0.21}] [expr {$y - $half - 0.08}] [expr {$x + 0.21}] [expr {$y + $half + 0.08}]
        rect via$level [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    }
}

# Cut region x1 y1 x2 y2 of each listed via level, with both metals 0.08 um
# beyond it.
proc vias {levels x1 y1 x2 y2} {
    foreach level $levels {
        set upper [expr {$level + 1}]
        rect "metal$level metal$upper" [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc place {name x y} {
    box values $x $y $x $y
    getcell $name child 0 0
}

# Writes the kit devices of a leaf into ${leaf}_dev.gds from KLayout's PCells.
# Each entry is "NAME PCELL k=v ...". The kit's PyCell library writes each
# preprocessed module under a fixed name in the temporary folder and deletes
# it after loading, so KLayout runs at once in one folder (builds side by
# side) can lose each other's file; each run has a folder of its own.
proc pcells {leaf entries} {
    set tmp [file normalize ${leaf}_tmp]
    file delete -force $tmp
    file mkdir $tmp
    exec env TMPDIR=$tmp KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
        -r ../../layout/pcells.py -rd out=${leaf}_dev.gds -rd devices=[join $entries {; }]
    file delete -force $tmp
}

# Kit devices from KLayout's PCells, read back as read-only cells. A .mag
# left by an earlier run would be loaded and painted over, so the leaf's old
# files go first.
proc devices {leaf entries} {
    pcells $leaf $entries
    foreach old [glob -nocomplain ${leaf}.mag ${leaf}_*.mag] { file delete $old }
    gds readonly true
    gds rescale false
    gds read ${leaf}_dev.gds
    load $leaf -silent
}

# Saves the leaf and then each device cell on its own: a plain save of
# another name would rename the edit cell.
proc finish {leaf names} {
    save $leaf
    foreach name $names {
        load ${leaf}_$name
        save ${leaf}_$name
    }
}
