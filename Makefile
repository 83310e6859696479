# bagstrand build and test

SHELL := bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
GRID := tests/cases/primitives.toml
XSCHEM_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all venv schematic cells sizing test pytest checks signoff clean

all: cells

# Create the virtual environment once per pyproject change
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/installed

# Netlist the amplifier schematic for signoff
# xschem can stop without a netlist where HOME has no .xschem folder, and runs started in the same
# second share their undo files unless undo is kept in memory.
schematic:
	mkdir -p "$${HOME:?HOME must be set}/.xschem" build/xschem
	rm -f build/xschem/csa.spice
	PDK=ihp-sg13g2 xschem -n -s -q -x -r --rcfile $(XSCHEM_RC) \
		--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(CURDIR)/build/xschem -N csa.spice xschem/csa.sch
	grep -q '^\.subckt csa in out m0 m1 rst rstb rstc pre inj en50 en500 ibias vdd vss$$' build/xschem/csa.spice
	! grep -n 'IS MISSING' build/xschem/csa.spice

# Build every cell of the primitive grid
cells: venv schematic
	$(PY) -m bagstrand.build --grid $(GRID) --out build

# Size the amplifier from single-device runs of the kit's models and write build/sizing/csa_sizes.toml
sizing: venv schematic
	$(PY) -m bagstrand.sizing

# Run the tests and the project's checks, then sign off the library and compare the lock
test: pytest checks signoff

pytest: cells
	$(PY) -m pytest -q -rx; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; \
	exit $$status

# Check pins and rings of the cells that signoff reads
checks: cells
	$(PY) -m bagstrand.checks.pin_grid build/gds/*.gds
	$(PY) -m bagstrand.checks.ring --grid $(GRID) --gds build/gds

signoff: cells
	@failed=""; \
	for config in primitives csa osc; do \
		signoff run signoff/$$config.toml | tee build/$$config.signoff.txt; \
		status=$${PIPESTATUS[0]}; \
		verdict=$$(tail -n 1 build/$$config.signoff.txt); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || failed="$$failed $$config";; \
		*) failed="$$failed $$config";; esac; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff did not pass:$$failed"; exit 1; fi
	signoff lock
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
