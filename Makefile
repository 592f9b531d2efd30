# ----------------------------------------------------------------------------
# Makefile  Invicol netlists, benches and tests
# ----------------------------------------------------------------------------

SHELL     := bash
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := pixsel csa bias cds buf
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIG    := signoff/invicol.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON    := .venv/bin/python
BENCH     ?= channel
CORNER    ?= tt

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all netlists layout layout-plot venv pytest sim signoff check table plots test clean \
        crossings crossing-runs offset100 model-params ptc linearity64 datasheet

# ============================================================================
# Main job: netlists, then the whole channel at typical
# ============================================================================

all: netlists layout venv
	signoff sim $(CONFIG) channel --corner tt

# ============================================================================
# Netlists from xschem
# ============================================================================

netlists: $(NETLISTS)

build/netlist/csa.spice: xschem/ota.sch xschem/ota.sym xschem/rstsw.sch xschem/rstsw.sym \
                         xschem/fbbank.sch xschem/fbbank.sym

# xschem can exit 0 without writing a netlist, so the top cell is checked.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	rm -f $@
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/netlist \
	    --tcl 'set undo_type memory' $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

# ============================================================================
# Layouts
# ============================================================================

# Each cell is drawn by its own Magic script. The csa script keeps its own
# table of sizes, which LVS holds to the schematics. The other scripts read
# their sizes from the cell's netlist, so a change of schematic redraws them.
LAYOUTS := $(CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/csa.gds: xschem/csa.sch xschem/ota.sch xschem/rstsw.sch xschem/fbbank.sch
build/layout/pixsel.gds build/layout/bias.gds build/layout/cds.gds build/layout/buf.gds: \
    build/layout/%.gds: build/netlist/%.spice

# The bias replicas take their finger widths from the core's netlist.
build/layout/bias.gds: build/netlist/csa.spice

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log" >&2; exit 1; }

# Magic leaves out two layers of the core's rhigh resistor, which KLayout adds.
build/layout/csa.gds: layout/csa.tcl layout/draw.tcl layout/resmarks.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa.tcl < /dev/null > build/layout/csa.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/csa.log" >&2; exit 1; }
	klayout -b -r layout/resmarks.py -rd gds=$@ >> build/layout/csa.log 2>&1 || { rm -f $@; exit 1; }

# Picture of the five layouts in name order, with KLayout's Python module
layout-plot: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py --out doc/layout.png $(sort $(LAYOUTS))

# ============================================================================
# Python environment and tests
# ============================================================================

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: netlists layout venv
	$(PYTHON) -m pytest -q tests

# ============================================================================
# Benches
# ============================================================================

sim: netlists layout venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration in signoff/ is run whole, and any that fails fails
signoff: netlists layout venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The test command: unit tests, then the whole sign-off. Only a last line of
# SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 with items still pending.
check: layout pytest signoff

# Model parameters at one corner, fitted by the model bench from the block
# benches, for the records on the model
model-params: netlists layout venv
	rm -rf build/model/run-$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/run-$(CORNER)
	@mkdir -p build/model/$(CORNER)
	cp build/model/run-$(CORNER)/spec/model/$(CORNER)/params.json build/model/$(CORNER)/params.json

# Results by corner from the last whole run, for the README
table: venv
	$(PYTHON) doc/table.py

# Plots for the README from the last whole run; LABEL names that run
plots: venv
	$(PYTHON) doc/plots.py --label "$(LABEL)"

# ============================================================================
# Crossings and long mismatch run, outside CI
# ============================================================================

CROSSINGS      := crossings/invicol.toml
CROSS_BENCHES  := transfer_hg transfer_mid loop swing channel hold startup power offset
CROSS_JOBS     := 4
CROSS_CORNERS   = $(shell sed -n 's/^ *{name = "\([a-z0-9_]*\)".*/\1/p' $(CROSSINGS))
CROSS_RUNS      = $(foreach corner,$(CROSS_CORNERS),$(CROSS_BENCHES:%=build/crossings/$(corner)/%.rc))

# Every bench at every crossing corner, CROSS_JOBS runs at a time, then the
# record.
# A run that misses or fails still leaves its exit status, so the record can
# list it.
crossings: netlists layout venv
	rm -rf build/crossings
	$(PYTHON) doc/records.py stamp build/crossings/stamp.json
	$(MAKE) --no-print-directory -j$(CROSS_JOBS) crossing-runs
	$(PYTHON) doc/records.py crossings --config $(CROSSINGS) --benches "$(CROSS_BENCHES)" \
	    --jobs $(CROSS_JOBS)

crossing-runs: $(CROSS_RUNS)

build/crossings/%.rc:
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 \
	    -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; echo $$? > $@

# The offset bench with the sample count of CI and with 100, at tt. A missed
# row still leaves its figures, which the record shows.
offset100: netlists layout venv
	rm -rf build/offset100
	$(PYTHON) doc/records.py stamp build/offset100/stamp.json
	-signoff sim $(CROSSINGS) offset --corner tt --samples 30 -j $(CROSS_JOBS) --out build/offset100/samples30
	-signoff sim $(CROSSINGS) offset --corner tt --samples 100 -j $(CROSS_JOBS) --out build/offset100/samples100
	$(PYTHON) doc/records.py mismatch --config $(CROSSINGS) --counts 30 100 --jobs $(CROSS_JOBS)

test:
	bash .ci/run

clean:
	rm -rf build spec

# ============================================================================
# Records on the model, outside CI
# ============================================================================

# Each record first fits the model at RECORD_CORNER from the block benches of
# the tree at hand, so that the record and its parameters come from one run.
RECORD_CORNER ?= tt
PARAMS        := build/model/$(RECORD_CORNER)/params.json

# The three ranges are simulated at once, so the sweep holds three Icarus runs.
ptc: venv
	$(MAKE) --no-print-directory model-params CORNER=$(RECORD_CORNER)
	$(PYTHON) -m model.ptc --params $(PARAMS) --corner $(RECORD_CORNER) \
	    --record doc/records/ptc.json --plot doc/ptc.png

linearity64: venv
	$(MAKE) --no-print-directory model-params CORNER=$(RECORD_CORNER)
	$(PYTHON) -m model.linearity64 --params $(PARAMS) --corner $(RECORD_CORNER) \
	    --record doc/records/linearity64.json --plot doc/linearity64.png


# ============================================================================
# Datasheet
# ============================================================================

# The datasheet from the last whole run and the records; RUN names that run,
# for example RUN="CI run of abc1234, 2026-12-23"
datasheet: venv
	$(PYTHON) doc/datasheet.py --report build/signoff/invicol/report.json --run "$(RUN)" \
	    --records doc/records
