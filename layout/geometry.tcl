# ------------------------------------------------------------------------------
# geometry.tcl    Reader of the core's wiring geometry table
# ------------------------------------------------------------------------------

# Rows of "name value unit comment" into the global array geometry_table. A
# row without a unit, a value that is no number or a name given twice stops
# the script.
proc read_geometry {path} {
    global geometry_table geometry_unit
    array unset geometry_table
    array unset geometry_unit
    set file [open $path]
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} { continue }
        lassign $words name value unit
        if {[llength $words] < 3} {
            close $file
            error "$path, line $number: a row needs a name, a value and a unit: '[string trim $line]'"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            close $file
            error "$path, line $number: '$value' is not a number"
        }
        if {[info exists geometry_table($name)]} {
            close $file
            error "$path, line $number: row '$name' given twice"
        }
        set geometry_table($name) $value
        set geometry_unit($name) $unit
    }
    close $file
}

# One value of the table, which must be there in the unit given.
proc geometry {name unit} {
    global geometry_table geometry_unit
    if {![info exists geometry_table($name)]} {
        error "the geometry table has no row '$name'"
    }
    if {$geometry_unit($name) ne $unit} {
        error "the geometry table gives '$name' in $geometry_unit($name), not $unit"
    }
    return $geometry_table($name)
}
