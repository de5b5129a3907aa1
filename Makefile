# ------------------------------------------------------------------------------
# Makefile -- Suband build, simulation and test commands
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := gm cmfb capbank cpad bias cmref buffer
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

.PHONY: netlist
netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
