# ------------------------------------------------------------------------------
# vartwa_cterm.tcl    Collector-line termination
# ------------------------------------------------------------------------------

set leaf vartwa_cterm

source ../../layout/termination.tcl

termination $leaf "rppd w=8u l=1.035u" DT {}

finish $leaf {r tap c1 c2 c3}
quit -noprompt
