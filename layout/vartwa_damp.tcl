# ------------------------------------------------------------------------------
# vartwa_damp.tcl    Output end-section damping resistor
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- devices
exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
    klayout -zz -r ../../layout/pcells.py -rd out=vartwa_damp_dev.gds \
    -rd "devices=vartwa_damp_r rppd w=1u l=2.84u b=0; vartwa_damp_tap ptap1 w=2u l=0.8u"
gds readonly true
gds rescale false
gds read vartwa_damp_dev.gds

load vartwa_damp -silent
snap internal

# Resistor body runs up the cell, A at its foot and B at its head
box 0 0 0 0
getcell vartwa_damp_r child 0 0
box -0.5um -3um -0.5um -3um
getcell vartwa_damp_tap child 0 0

# ---------------------------------------------------------------- wiring
box 0.02um -1.5um 0.98um -0.13um
paint metal1
box 0.02um -1.5um 0.98um -0.6um
paint via1
box -0.2um -1.7um 1.2um -0.5um
paint metal2
box 0.02um 2.97um 0.98um 4.4um
paint metal1
box 0.02um 3.5um 0.98um 4.4um
paint via1
box -0.2um 3.4um 1.2um 4.6um
paint metal2

# ---------------------------------------------------------------- pins
box -0.2um -1.7um 1.2um -0.5um
label A FreeSans 0.3um 0 0 0 c metal2
port make 1
box -0.2um 3.4um 1.2um 4.6um
label B FreeSans 0.3um 0 0 0 c metal2
port make 2
box -0.43um -2.9um 1.43um -2.35um
paint metal1
label VSS FreeSans 0.3um 0 0 0 c metal1
port make 3

# ---------------------------------------------------------------- save
save vartwa_damp
foreach device {vartwa_damp_r vartwa_damp_tap} {
    load $device
    save $device
}
quit -noprompt
