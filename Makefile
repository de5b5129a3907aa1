# ------------------------------------------------------------------------------
# Makefile -- Suband build, simulation and test commands
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS    := gm cmfb capbank cpad bias cmref nodecm buffer mctl mdiv comparator
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
EXTRACTED := build/extracted/bq2.spice

CORNER   ?= tt
TEMP     ?=
VDD      ?=
RANGE    ?= wide
TRIM     ?=
SAMPLES  ?= 10
PLOTS    ?= 1

export PDK_ROOT

.PHONY: all deps netlist sch trim mc crossings curves linearity headroom test unit signoff clean layout drc lvs pex png model flow tune

all: netlist

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

# Installs requirements.txt only where one of its packages does not import.
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null \
	  || $(PYTHON) -m pip install -q -r requirements.txt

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

sch: deps netlist $(EXTRACTED)
	$(PYTHON) benches/sch.py --corner $(CORNER) --temp "$(TEMP)" --vdd "$(VDD)" --range $(RANGE) --trim "$(TRIM)"

trim: deps netlist $(EXTRACTED)
	$(PYTHON) benches/trim_table.py --out doc/trim_table.md

headroom: deps netlist $(EXTRACTED)
	$(PYTHON) benches/headroom.py --out doc/headroom.md

mc: deps netlist $(EXTRACTED)
	$(PYTHON) benches/mc.py --range $(RANGE) --samples $(SAMPLES) --out doc/mc.md

crossings: deps netlist $(EXTRACTED)
	$(PYTHON) benches/crossings.py --out doc/crossings.md

curves: deps netlist $(EXTRACTED)
	$(PYTHON) benches/curves.py --out doc/curves.md

linearity: deps netlist $(EXTRACTED)
	$(PYTHON) benches/linearity.py --out doc/linearity.md

# One tuning run at CORNER through signoff's own bench, and its plot.
TUNE_RUN := build/signoff/suband.sim.tune/spec/tune/$(CORNER)

tune: deps netlist $(EXTRACTED)
	signoff sim signoff/suband.toml tune --corner $(CORNER) --samples 0
	$(PYTHON) benches/tune_plot.py $(TUNE_RUN)/loop.txt --corner $(CORNER) --title "tuning run at $(CORNER)" \
	  --out doc/tune_run_$(CORNER).png

# Fits every code in both ranges, so it runs well beyond CI's bench.
model: deps netlist $(EXTRACTED)
	$(PYTHON) benches/model_records.py --corner $(CORNER) --plots $(PLOTS) --out doc/model_$(CORNER).md

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The unit tests run beside the sign-off, which takes far longer.
test: deps netlist
	@$(MAKE) --no-print-directory -j2 unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, all at once, each into its own log; the logs
# are printed in turn once all have ended, and any failure fails the target.
signoff: deps netlist
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config (log build/logs/signoff_$$name.log)"; \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.rc ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$name.log; \
	  code=$$(cat build/logs/signoff_$$name.rc 2>/dev/null || echo 1); \
	  [ "$$code" = 0 ] || { echo "signoff run $$config exited with $$code"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# Magic writes the generated device cells beside bq2.mag in the current folder.
layout: build/layout/bq2.gds

build/layout/bq2.gds: layout/bq2.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bq2.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

drc: layout netlist
	signoff run signoff/bq2.toml --only drc

lvs: layout netlist
	signoff run signoff/bq2.toml --only lvs

# Every simulation outside signoff takes the drawn bq2 from this extraction.
$(EXTRACTED): build/layout/bq2.gds $(NETLISTS) spice/bq2.spice
	signoff extract signoff/bq2.toml bq2

pex: $(EXTRACTED)
	signoff run signoff/bq2.toml --only spec

png: layout
	$(PYTHON_EXE) layout/png.py build/layout/bq2.gds doc/bq2_layout.png

# ------------------------------------------------------------------------------
# Tuner logic
# ------------------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
FLOW_WORK := $(CURDIR)/build/flow

# Every run starts from an empty folder, so no stage is left over from an
# earlier configuration. Yosys's abc can hang on a long TMPDIR, so the flow
# gets /tmp.
flow:
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/rtl/config.mk WORK_HOME=$(FLOW_WORK) FLOW_HOME=$(FLOW_HOME) \
	  NUM_CORES=$(NUM_CORES) finish drc > flow.log 2>&1 \
	  || { tail -40 $(FLOW_WORK)/flow.log; echo "the flow failed; see build/flow/flow.log"; exit 1; }
	@test -s $(FLOW_WORK)/results/sky130hd/tuner/base/6_final.v || { echo "the flow wrote no netlist"; exit 1; }
