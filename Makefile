# lustretile

MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH   ?= tclsh
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

LIBRARY := $(wildcard lib/lustretile/*.tcl)

.PHONY: all cells netlists test test-tcl test-python signoff clean

all: cells netlists

cells: build/cells.tsv

build/cells.tsv: $(LIBRARY) design/rect3.tcl scripts/cells.tcl
	rm -rf build/gds build/mag
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/cells.tcl > build/cells.log 2>&1 || { tail -n 40 build/cells.log; exit 1; }
	@grep '^cell ' build/cells.log

netlists: $(LIBRARY) design/rect3.tcl scripts/netlists.tcl
	$(TCLSH) scripts/netlists.tcl

test: all test-tcl test-python signoff

test-tcl: all
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) tests/tcl/all.tcl

test-python: all
	$(PYTHON) -m pytest -q tests/python

signoff: all
	signoff run signoff/rect3.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
