# Runs common.tcl's pcells for two leaves under tclsh, with exec replaced by a
# probe that records the TMPDIR each KLayout run would get and whether that
# folder exists then. Used by tests/test_layout_build.py.
source [lindex $argv 0]
set env(PDK_ROOT) /nowhere
rename exec real_exec
proc exec {args} {
    set given [lsearch -inline -glob $args TMPDIR=*]
    set dir [string range $given 7 end]
    puts "run $dir [file isdirectory $dir]"
}
pcells vartwa_one {"a rppd w=1u l=1u b=0"}
pcells vartwa_two {"b rppd w=1u l=1u b=0"}
foreach dir [glob -nocomplain -types d *_tmp] { puts "left $dir" }
