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

.PHONY: all netlists venv pytest sim signoff check table plots test clean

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

test:
	bash .ci/run

clean:
	rm -rf build spec
