# ------------------------------------------------------------------------------
# Makefile -- Suband build, simulation and test commands
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := gm cmfb capbank cpad bias cmref buffer
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

CORNER   ?= tt
TEMP     ?=
VDD      ?=
RANGE    ?= wide
TRIM     ?=

export PDK_ROOT

.PHONY: all netlist sch trim test unit signoff clean mc layout drc lvs pex model

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

sch: netlist
	$(PYTHON) benches/sch.py --corner $(CORNER) --temp "$(TEMP)" --vdd "$(VDD)" --range $(RANGE) --trim "$(TRIM)"

trim: netlist
	$(PYTHON) benches/trim_table.py --out doc/trim_table.md

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Not built yet (signoff/pending)
# ------------------------------------------------------------------------------

mc layout drc lvs pex model:
	@echo "make $@ is not built yet; see signoff/pending"
	@exit 1
