# Atrevo build: leaf-cell schematics and netlists, benches and sign-off
SHELL := /bin/bash
PDK ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK PDK_ROOT

SOURCES := $(wildcard cells/src/*.txt)
CELLS := $(notdir $(SOURCES:.txt=))
SCHEMATICS := $(addprefix cells/,$(CELLS:=.sch))
NETLISTS := $(addprefix build/cells/,$(CELLS:=.spice))
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all cells schematics main test signoff clean setup sensitivity
.SECONDARY:

all: cells

# SCHEMATICS
schematics: $(SCHEMATICS)

cells/%.sch cells/%.sym: cells/src/%.txt cells/schgen.py
	$(PYTHON) cells/schgen.py $<

# NETLISTS
cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd build/cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells -N $*.spice $(CURDIR)/$< > $*.xschem.log 2>&1
	@grep -Eq '^(\*\*)?\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/cells/$*.xschem.log; exit 1; }

# PYTHON PACKAGES
setup:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# TYPICAL LOCK RUN
main: setup cells
	signoff sim signoff/atrevo.toml loop --corner tt

# OWN TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: cells
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

clean:
	rm -rf build

# ONE CAUSE AT A TIME (outside CI)
SENSITIVITY := build/sensitivity
sensitivity: setup cells
	signoff sim signoff/atrevo.toml vco --corner tt --at temp=27 --samples 0 -j 1 --out $(SENSITIVITY)/reference
	$(PYTHON) benches/sensitivity.py $(SENSITIVITY)/reference/spec/vco/tt_temp_27.0 --out $(SENSITIVITY)/cases --jobs 2
