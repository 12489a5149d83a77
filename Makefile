# ------------------------------------------------------------------------------
# Makefile    Build, test and sign off the VARTWA macro
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := vartwa_cell vartwa_bterm vartwa_cterm vartwa_bias vartwa_dac vartwa_replica vartwa_dcblock vartwa_damp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCH    ?= sp
CORNER   ?= typ
JOBS     ?= 2

.PHONY: all netlists layout spirals coupling pictures test signoff signoff-all sim sizing skin stability tolerance crossings curves psrr prbs settle ratings touchstone yield results pins clean

all: netlists

# ---------------------------------------------------------------- netlists
# xschem writes the top cell's .subckt and .ends as comments and closes with .end.
# Both are undone so that a bench can include the file as it is.
netlists: $(NETLISTS)

build/netlist/%.spice: design/xschem/%.sch
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist/raw $< > build/netlist/raw/$*.log 2>&1
	@test -s build/netlist/raw/$*.spice || { cat build/netlist/raw/$*.log; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/raw/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# ---------------------------------------------------------------- layout
# Each drawn cell has one Magic script under layout/, run in build/layout.
# Kit devices come from KLayout's PCells through layout/pcells.py.
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := vartwa_cell vartwa_bterm vartwa_cterm vartwa_dcblock vartwa_damp vartwa_dac vartwa_bias vartwa_replica vartwa_biasgen vartwa_core
LAYOUTS      := $(LAYOUT_CELLS:%=build/layout/%.mag)

layout: $(LAYOUTS)

# Magic exits 0 when a script stops on an error, so the old .mag goes first:
# a script that stops leaves no .mag, and the test below fails the build.
build/layout/%.mag: layout/%.tcl layout/common.tcl layout/pcells.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/vartwa_bterm.mag build/layout/vartwa_cterm.mag: layout/termination.tcl

# The core places every drawn leaf; the bias side's parts are subcells of vartwa_biasgen.
build/layout/vartwa_biasgen.mag: build/layout/vartwa_dac.mag build/layout/vartwa_bias.mag build/layout/vartwa_replica.mag
build/layout/vartwa_core.mag: $(filter-out build/layout/vartwa_core.mag,$(LAYOUTS)) vartwa/wiring.py \
	layout/geometry.tcl layout/vartwa_core_geometry.txt

# The spiral each line section needs at the cell pitch, on the kit's PCell.
spirals:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/spirals.py -rd macro=design/spice/vartwa.spice

# The spirals' mutual inductance as layout/spirals.csv places them: the macro's
# K lines and the datasheet's placement table.
coupling:
	python3 -m vartwa.coupling --write design/spice/vartwa.spice --datasheet doc/datasheet.rst

# The committed picture of the core; remade with `make pictures`.
pictures: layout/vartwa_core.png

layout/%.png: build/layout/%.mag layout/picture.py
	cd build/layout && printf 'load %s\ngds write %s.gds\nquit -noprompt\n' $* $* | magic -dnull -noconsole -rcfile $(MAGICRC) > $*.gds.log 2>&1
	@test -s build/layout/$*.gds || { tail -20 build/layout/$*.gds.log; exit 1; }
	klayout -zz -r layout/picture.py -rd gds=build/layout/$*.gds -rd png=$@ -rd size=1400

# ---------------------------------------------------------------- tests
test: netlists layout
	python3 -m pytest -q tests

# ---------------------------------------------------------------- sign-off
signoff: netlists layout
	signoff run signoff/vartwa.toml

# Every configuration in turn; a failed one does not stop the others.
CONFIGS := signoff/vartwa.toml signoff/vartwa_core.toml signoff/vartwa_rf.toml signoff/vartwa_biasgen.toml

signoff-all: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: netlists layout
	signoff sim signoff/vartwa.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- design aids
sizing: netlists
	python3 -m vartwa.sizing --jobs $(JOBS) --out build/sizing/sizing.csv

# signoff sim exits non-zero on a missed row, which these runs are there to show.
# The table step fails instead when a run left no figures.
skin: netlists layout
	-signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0 -j $(JOBS) --out build/skin/series
	-VARTWA_LINE_INDUCTOR=skin signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0 -j $(JOBS) --out build/skin/skin
	python3 -m vartwa.crossings skin build/skin/series build/skin/skin

# The spirals' coupling as drawn and with the collector row wound the other
# way, at fast on the trimmed code and codes 0 and 15, swept to 100 GHz.
STABILITY := build/stability

stability: netlists layout
	rm -rf $(STABILITY)
	-VARTWA_STABILITY=1 signoff sim signoff/vartwa.toml sp --corner fast --samples 0 -j $(JOBS) --out $(STABILITY)/drawn
	-VARTWA_STABILITY=1 VARTWA_SPIRAL_SENSE=mirrored signoff sim signoff/vartwa.toml sp --corner fast --samples 0 -j $(JOBS) --out $(STABILITY)/mirrored
	python3 -m vartwa.crossings stability "drawn=$(STABILITY)/drawn" "mirrored=$(STABILITY)/mirrored"

# Every line section 5 % short and 5 % long, the tolerance that the datasheet
# gives the chip for a spiral with its leads.
TOLERANCE := build/tolerance

tolerance: netlists layout
	rm -rf $(TOLERANCE)
	-signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0 -j $(JOBS) --out $(TOLERANCE)/nominal
	-VARTWA_LINE_SCALE=0.95 signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0 -j $(JOBS) --out $(TOLERANCE)/short
	-VARTWA_LINE_SCALE=1.05 signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0 -j $(JOBS) --out $(TOLERANCE)/long
	python3 -m vartwa.crossings compare "nominal=$(TOLERANCE)/nominal" "0.95 l=$(TOLERANCE)/short" "1.05 l=$(TOLERANCE)/long"

crossings: netlists layout
	-signoff sim benches/crossings.toml sp dc dac --samples 0 -j $(JOBS) --out build/crossings
	python3 -m vartwa.crossings corners benches/crossings.toml build/crossings

# The sp bench on the core extracted with wiring resistance (benches/rcview.toml),
# at typ and slow, beside the capacitance-only view: once as drawn, and once on a
# copy of the core whose only VSS label is the strap's pin at x 224.5, where the
# chip's ground lands (Magic puts the port on the last label, the Metal3 pin at
# the left edge). Then the resistors of both views by class and size.
RCVIEW := build/rcview

rcview: netlists layout
	rm -rf $(RCVIEW)
	mkdir -p $(RCVIEW)/layout
	awk '/^rlabel .* VSS$$/ { if (seen++) { skip = 1; next } } skip && /^port / { skip = 0; next } { skip = 0; print }' \
		build/layout/vartwa_core.mag > $(RCVIEW)/layout/vartwa_core.mag
	-signoff sim signoff/vartwa.toml sp --corner typ,slow --samples 0 -j $(JOBS) --out $(RCVIEW)/c
	-VARTWA_RC_VIEW=1 signoff sim benches/rcview.toml sp --corner typ,slow --samples 0 -j $(JOBS) --out $(RCVIEW)/drawn
	-VARTWA_RC_VIEW=1 signoff sim benches/rcview.toml sp --corner typ,slow --samples 0 -j $(JOBS) -D layouts=$(RCVIEW)/layout --out $(RCVIEW)/port
	python3 -m vartwa.rcview classify $(RCVIEW)/drawn/spec/sp/typ/cells.spice
	python3 -m vartwa.rcview classify $(RCVIEW)/port/spec/sp/typ/cells.spice

# ---------------------------------------------------------------- datasheet data
# The typical curves and the Touchstone files come from trimmed runs on the
# extracted core, as in sign-off. Old runs are removed first, so a failed corner
# leaves no stale table, and the plot and file steps fail on a missing one.
curves: netlists layout
	rm -rf build/curves
	-VARTWA_CURVES=1 signoff sim signoff/vartwa.toml sp noise p1db --corner typ,slow,fast --samples 0 -j $(JOBS) --out build/curves
	python3 -m vartwa.curves build/curves doc/curves --datasheet doc/datasheet.rst

psrr: netlists layout
	rm -rf build/psrr
	-signoff sim signoff/vartwa.toml psrr --corner typ,slow,fast --samples 0 -j $(JOBS) --out build/psrr
	python3 -m vartwa.supply build/psrr doc/curves/supply_rejection.png

# The prbs bench beside the psrr bench at typ, with the macro's own choke and with
# larger ones through VARTWA_CHOKE_NH, each in its own folder. Every folder is made
# first, so that the table step fails on a run that left nothing.
PRBS        := build/prbs
PRBS_CHOKES := 30 60

prbs: netlists layout
	rm -rf $(PRBS)
	mkdir -p $(PRBS)/own $(PRBS_CHOKES:%=$(PRBS)/choke_%)
	-signoff sim signoff/vartwa.toml prbs psrr --corner typ --samples 0 -j $(JOBS) --out $(PRBS)/own
	-for nh in $(PRBS_CHOKES); do \
		VARTWA_CHOKE_NH=$$nh signoff sim signoff/vartwa.toml prbs psrr --corner typ --samples 0 -j $(JOBS) --out $(PRBS)/choke_$$nh; \
	done
	python3 doc/bench_tables.py prbs $(PRBS) doc/datasheet.rst
	python3 -m vartwa.eyes $(PRBS)/own doc/curves/eye.png

# The settle bench at the three corners and at the supply and temperature ends,
# gathered in one folder for the datasheet's control-pin and settling tables.
SETTLE := build/settle

settle: netlists layout
	rm -rf $(SETTLE)
	-signoff sim signoff/vartwa.toml settle --corner typ,slow,fast --samples 0 -j $(JOBS) --out $(SETTLE)/corners
	-signoff sim signoff/vartwa.toml settle --corner typ,slow,fast --samples 0 -j $(JOBS) --at vdd=2.25,2.75 --at temp=-40,85 --out $(SETTLE)/ends
	cp -r $(SETTLE)/ends/spec/settle/. $(SETTLE)/corners/spec/settle/
	for table in levels settle; do python3 doc/bench_tables.py $$table $(SETTLE)/corners doc/datasheet.rst || exit 1; done

# The absolute maximum ratings applied in turn at the three corners; the
# stress table of the datasheet is written from these runs.
ratings: netlists layout
	rm -rf build/ratings
	-signoff sim signoff/vartwa.toml stress --corner typ,slow,fast --samples 0 -j $(JOBS) --out build/ratings
	python3 doc/bench_tables.py stress build/ratings doc/datasheet.rst

touchstone: netlists layout
	rm -rf build/touchstone
	-signoff sim signoff/vartwa.toml sp --corner typ,slow,fast --samples 0 -j $(JOBS) --out build/touchstone/runs
	python3 -m vartwa.touchstone build/touchstone/runs build/touchstone

# The model's yield study: the model bench at the slow corner (2.25 V, 85 C) at
# every trim code without mismatch, and on 100 fixed-seed mismatch samples, each
# leaving its block simulations in record.npz; then thousands of draws on the model.
YIELD_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

yield: netlists layout
	rm -rf build/yield
	-VARTWA_RECORD=1 signoff sim signoff/vartwa.toml model --corner slow --samples 0 --at trim_code=$(YIELD_CODES) -j $(JOBS) --out build/yield/codes
	-VARTWA_RECORD=1 signoff sim signoff/vartwa.toml model --corner slow --samples 100 -j $(JOBS) --out build/yield/samples
	python3 -m vartwa.yield_study build/yield/codes build/yield/samples --plot doc/curves/yield.png \
		--datasheet doc/datasheet.rst > build/yield/yield.txt
	cat build/yield/yield.txt

# ---------------------------------------------------------------- documents
# RUN names the sign-off output that the results table is read from.
RUN ?= build/signoff/vartwa

results:
	@test -s $(RUN)/spec/table.md || { echo "make results: no finished sign-off in $(RUN); run make signoff first" >&2; exit 1; }
	python3 doc/results_table.py --config signoff/vartwa.toml $(RUN)/spec/table.md README.md doc/datasheet.rst
	python3 doc/model_table.py $(RUN) doc/datasheet.rst
	for table in parts supply psrr powerup; do python3 doc/bench_tables.py $$table $(RUN) doc/datasheet.rst || exit 1; done
	python3 doc/pending_table.py signoff/pending doc/datasheet.rst

pins: build/layout/vartwa_core.mag
	python3 doc/pin_table.py build/layout/vartwa_core.mag doc/datasheet.rst

clean:
	rm -rf build
