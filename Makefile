# ----------------------------------------------------------------------------
# Makefile  Invicol netlists, benches and tests
# ----------------------------------------------------------------------------

SHELL     := bash
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := pixsel csa bias cds buf
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIG    := signoff/invicol.toml
PYTHON    := .venv/bin/python
BENCH     ?= channel
CORNER    ?= tt

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all netlists venv pytest sim signoff check table plots test clean \
        crossings crossing-runs offset100

# ============================================================================
# Main job: netlists, then the whole channel at typical
# ============================================================================

all: netlists venv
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
# Python environment and tests
# ============================================================================

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: netlists venv
	$(PYTHON) -m pytest -q tests

# ============================================================================
# Benches
# ============================================================================

sim: netlists venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists venv
	signoff run $(CONFIG)

# The test command: unit tests, then the whole sign-off. Only a last line of
# SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 with items still pending.
check: pytest signoff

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
CROSS_BENCHES  := transfer_hg loop swing channel hold startup power offset
CROSS_CORNERS   = $(shell sed -n 's/^ *{name = "\([a-z0-9_]*\)".*/\1/p' $(CROSSINGS))
CROSS_RUNS      = $(foreach corner,$(CROSS_CORNERS),$(CROSS_BENCHES:%=build/crossings/$(corner)/%.rc))

# Every bench at every crossing corner, two runs at a time, then the record.
# A run that misses or fails still leaves its exit status, so the record can
# list it.
crossings: netlists venv
	rm -rf build/crossings
	$(PYTHON) doc/records.py stamp build/crossings/stamp.json
	$(MAKE) --no-print-directory -j2 crossing-runs
	$(PYTHON) doc/records.py crossings --config $(CROSSINGS) --benches "$(CROSS_BENCHES)"

crossing-runs: $(CROSS_RUNS)

build/crossings/%.rc:
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 \
	    -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; echo $$? > $@

# The offset bench with the sample count of CI and with 100, at tt. A missed
# row still leaves its figures, which the record shows.
offset100: netlists venv
	rm -rf build/offset100
	$(PYTHON) doc/records.py stamp build/offset100/stamp.json
	-signoff sim $(CROSSINGS) offset --corner tt --samples 30 -j 2 --out build/offset100/samples30
	-signoff sim $(CROSSINGS) offset --corner tt --samples 100 -j 2 --out build/offset100/samples100
	$(PYTHON) doc/records.py mismatch --config $(CROSSINGS) --counts 30 100

test:
	bash .ci/run

clean:
	rm -rf build spec
