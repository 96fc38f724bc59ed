MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Everything runs from the project's virtual environment, including the post-processors that
# signoff starts as python3, so its bin folder leads PATH. A copy of the project that signoff
# makes for a planted fault has no environment of its own and finds the original's on PATH.
VENV ?= .venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON ?= python3

.PHONY: setup netlist layout signoff test clean tables plots test-tables model compare agreement FORCE

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'

netlist: build/lna/lna.spice

build/lna/lna.spice: designs/lna/sizes.toml designs/lna/lna.spice.in crasize/lna/netlist.py
	$(PYTHON) -m crasize netlist lna --out $@

layout: build/lna/lna.gds

# The layout generator reads the sizes only as the netlist writer has checked them. The check
# runs every time, since it depends on the kit too, and rewrites the file only when it changes.
build/lna/sizes.tcl: FORCE
	$(PYTHON) -m crasize.lna.netlist --tcl $@

build/lna/lna.gds: build/lna/sizes.tcl $(wildcard designs/lna/layout/*.tcl)
	@test -f "$(MAGICRC)" || (echo "layout: no sky130A kit found under PDK_ROOT=$(PDK_ROOT) (no $(MAGICRC))" >&2; exit 1)
	mkdir -p build/lna
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) designs/lna/layout/lna.tcl < /dev/null > build/lna/layout.log 2>&1 || (tail -30 build/lna/layout.log; exit 1)
	test -s $@ || (grep -A30 '^layout:' build/lna/layout.log; exit 1)

# The full set of gm/ID tables, which the model reads
tables:
	$(PYTHON) -m crasize tables

plots:
	$(PYTHON) -m crasize plot tables

# The small tables that the tests read, committed under tests/cases/tables
test-tables:
	$(PYTHON) -m crasize tables --device nfet_01v8_lvt --device pfet_01v8_lvt --corner tt --temp 27 --length 0.5 --out tests/cases/tables

# The model's predictions at every point of the specification, and its saturation check
model:
	$(PYTHON) -m crasize model lna --pending signoff/pending

# The model held to ngspice within a factor of 2 at tt and 27 C
compare: netlist
	$(PYTHON) -m crasize compare lna

agreement: netlist
	$(PYTHON) -m crasize compare lna --doc doc/agreement.md

signoff: netlist layout
	signoff run signoff/lna.toml

test:
	$(PYTHON) -m pytest -q
	$(MAKE) netlist layout tables
	$(MAKE) model compare
	signoff run signoff/lna.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

FORCE:
