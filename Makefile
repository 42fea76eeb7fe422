# lustretile

MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH   ?= tclsh
# Debian's own interpreter, which has the python3-pytest and python3-numpy
# packages that .ci/run installs, whatever python3 comes first on PATH
PYTHON  ?= /usr/bin/python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

LIBRARY := $(wildcard lib/lustretile/*.tcl)

# Magic in batch mode, through a script that exits 1 on any Tcl error
BATCH := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/batch.tcl

TCL_TESTS := $(wildcard tests/tcl/*.test)

SIZING := sizing/size_stage.tcl sizing/stage_model.tcl sizing/ekv.tcl sizing/smoke.tcl sizing/stage_plan.tcl sizing/devices.tcl

# Remove a target whose recipe failed, so that a broken build is not
# taken as up to date
.DELETE_ON_ERROR:

.PHONY: all sizes design cells chain netlists views ringcheck test test-tcl test-python signoff clean

all: sizes cells netlists

# Size the stage from its loss budget; design/rect3.tcl is the committed copy
sizes: build/sizing/rect3.tcl

build/sizing/rect3.tcl: $(SIZING) $(LIBRARY)
	mkdir -p build/sizing
	$(TCLSH) sizing/size_stage.tcl -out $@

design: sizes
	cp build/sizing/rect3.tcl design/rect3.tcl

cells: build/cells.tsv

build/cells.tsv: $(LIBRARY) design/rect3.tcl scripts/cells.tcl scripts/batch.tcl
	rm -rf build/gds build/mag
	mkdir -p build
	$(BATCH) scripts/cells.tcl < /dev/null > build/cells.log 2>&1 || { tail -n 40 build/cells.log; exit 1; }
	@grep '^cell ' build/cells.log

# Check the guard rings and pockets of the stage and both chains, and of
# every leaf cell with a deep n-well, whose VSS ring the tile draws
RING_CELLS := stage rect3 base3
POCKET_CELLS := nsw_pocket limiter

ringcheck: cells
	@status=0; for cell in $(RING_CELLS) $(POCKET_CELLS); do \
		mode=; case " $(POCKET_CELLS) " in *" $$cell "*) mode=leaf;; esac; \
		echo "ringcheck $$cell $$mode"; \
		$(BATCH) checks/ringcheck.tcl build/gds/$$cell.gds $$cell $$mode \
			< /dev/null > build/ringcheck-$$cell.log 2>&1 || status=1; \
		grep '^ringcheck:' build/ringcheck-$$cell.log || status=1; \
	done; exit $$status

# Build a DFB chain of STAGES stages from the same size dict
STAGES ?= 3

chain: $(LIBRARY) design/rect3.tcl scripts/chain.tcl scripts/batch.tcl
	mkdir -p build
	$(BATCH) scripts/chain.tcl $(STAGES) build/chain$(STAGES) \
		< /dev/null > build/chain$(STAGES).log 2>&1 || { tail -n 40 build/chain$(STAGES).log; exit 1; }
	@grep '^chain ' build/chain$(STAGES).log

netlists: $(LIBRARY) design/rect3.tcl scripts/netlists.tcl
	$(TCLSH) scripts/netlists.tcl

# Copy the rectifier schematics into the committed views
views: netlists
	mkdir -p views
	cp build/spice/rect3.spice build/spice/base3.spice views/

test: all ringcheck test-tcl test-python signoff

test-tcl: all
	$(BATCH) tests/tcl/all.tcl < /dev/null
	@for test in $(TCL_TESTS); do \
		echo "tclsh $$test"; \
		$(TCLSH) $$test || exit 1; \
	done

test-python: all
	$(PYTHON) -m pytest -q tests/python

signoff: all
	signoff run signoff/rect3.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
