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

.PHONY: all cells schematics main test signoff clean setup lint synth sensitivity layout plot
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
# The bench's own log is followed while signoff runs, to show each pass as it ends. It is shown only,
# and the target takes signoff's exit status.
LOOP_LOG := build/signoff/atrevo.sim.loop/spec/loop/tt/command.log

main: setup cells
	@rm -f $(LOOP_LOG)
	@signoff sim signoff/atrevo.toml loop --corner tt & sim=$$!; \
	  tail -n +1 -F --pid=$$sim $(LOOP_LOG) 2> /dev/null | sed -u -n 's/^# loop /loop: /p'; \
	  wait $$sim

# OWN TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# LOGIC
RTL := rtl/atrevo_ctrl.sv
LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

lint:
	@command -v verilator > /dev/null || { echo "lint: verilator not found"; exit 1; }
	verilator --lint-only -Wall $(RTL)

synth:
	@command -v yosys > /dev/null || { echo "synth: yosys not found"; exit 1; }
	@test -f $(LIBERTY) || { echo "synth: no Liberty file $(LIBERTY)"; exit 1; }
	@mkdir -p build/logic
	@rm -f build/logic/atrevo_ctrl.syn.v build/logic/atrevo_ctrl.stat
	RTL=$(RTL) LIBERTY=$(LIBERTY) BUILD=build/logic yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	@test -s build/logic/atrevo_ctrl.syn.v || { echo "synth: no netlist written"; exit 1; }
	@cells=$$(awk '$$NF == "cells" && $$1 ~ /^[0-9]+$$/ {print $$1}' build/logic/atrevo_ctrl.stat); \
	  [[ "$$cells" =~ ^[0-9]+$$ && "$$cells" -gt 0 ]] || { echo "synth: no cell count in build/logic/atrevo_ctrl.stat"; exit 1; }; \
	  echo "atrevo_ctrl: $$cells cells (sg13g2_stdcell, build/logic/atrevo_ctrl.syn.v)"

# LAYOUT
# Magic draws each cell from its script; the LVS reference is the schematic netlist without
# its estimated wire loads, which the drawn wires replace.
DRAWN := ring_bias ecl_stage v2i swing_replica vco_core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell).spice)

build/layout/kit_devices.gds: layout/devices.py
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/devices.py $@

build/layout/%.gds: layout/%.tcl layout/devices.tcl build/layout/kit_devices.gds
	cd build/layout && rm -f $*.mag && LAYOUT_BUILD=$(CURDIR)/build/layout magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/$< > $*.magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.magic.log; exit 1; }

build/layout/%.spice: build/cells/%.spice
	@mkdir -p build/layout
	sed '/^XCW[0-9]* .* cparasitic /d' $< > $@

# The block reads its leaves from their GDS, and its LVS reference holds their netlists.
BLOCK_LEAVES := v2i ring_bias swing_replica ecl_stage

build/layout/vco_core.gds: $(BLOCK_LEAVES:%=build/layout/%.gds)

build/layout/vco_core.spice: spice/vco_core.spice $(BLOCK_LEAVES:%=build/layout/%.spice)
	cat $^ > $@

# BLOCK PICTURE
plot: doc/vco_core_layout.png

doc/vco_core_layout.png: build/layout/vco_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@ --width 900

# SIGN-OFF
signoff: cells layout
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

clean:
	rm -rf build

# ONE CAUSE AT A TIME (outside CI)
SENSITIVITY := build/sensitivity
sensitivity: setup cells
	signoff sim signoff/atrevo.toml vco --corner tt --at temp=27 --samples 0 -j 1 --out $(SENSITIVITY)/reference
	$(PYTHON) benches/sensitivity.py $(SENSITIVITY)/reference/spec/vco/tt_temp_27.0 --out $(SENSITIVITY)/cases --jobs 2
