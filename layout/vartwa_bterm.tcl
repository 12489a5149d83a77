# ------------------------------------------------------------------------------
# vartwa_bterm.tcl    Base-line termination and base bias feed
# ------------------------------------------------------------------------------

set leaf vartwa_bterm

source ../../layout/termination.tcl

termination $leaf "rppd w=8u l=0.975u" GT [list "${leaf}_rs rppd w=2u l=0.565u b=0"]

# ---------------------------------------------------------------- series feed RS
# RS joins the bypass node BB to VBB under the termination resistor.
place ${leaf}_rs 1.5 20.0
rect metal1 1.52 20.7 3.48 22.87
rect metal2 0 19.45 3.6 19.99
rect via1 1.7 19.62 3.3 19.82

rect metal2 0 19.45 0.5 19.99
label VBB c metal2
port make

finish $leaf {r rs tap c1 c2 c3}
quit -noprompt
