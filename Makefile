SHELL := /bin/bash
export TMPDIR := /tmp

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build cells ctrl layout plots signature budget scan check test pending clean

all: build scan

build: cells ctrl layout

# LEAF NETLISTS
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< 2>/dev/null
	@grep -q '^\*\*\.subckt $* ' $@

# CONTROLLER AS KIT GATES AND AS VERILOG FOR D_COSIM
KIT_MODELS = $(shell echo 'source scripts/kit_models.tcl; puts [kit_models]' | tclsh)

ctrl: build/ctrl/ctrl.spice build/ctrl/ctrl_cosim.vvp

build/ctrl/ctrl.v: rtl/ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/ctrl/synth.log -c scripts/synth.tcl -- $@

build/ctrl/ctrl.spice: build/ctrl/ctrl.v scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl $< $(HD_SPICE) $@

build/ctrl/ctrl_cosim.vvp: spice/ctrl_cosim.sv rtl/ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 $(KIT_MODELS) -s ctrl_cosim -o $@ $^

# DRAWN CORE AND ITS LVS SCHEMATIC
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Every script in layout/ but the core's parts and the shared procedures draws one leaf of the same name.
LEAVES := $(filter-out core mux9 buf draw,$(basename $(notdir $(wildcard layout/*.tcl))))

# Cells that the whole-circuit testbenches simulate from a netlist of the project's own
SIMULATED := core rail_clamp inj_drv esd_in

layout: build/layout/core.gds build/core/core.spice $(LEAVES:%=build/layout/%.gds) \
	$(SIMULATED:%=build/layout/%_sim.spice)

# Magic exits 0 after a script error, so the GDS is removed first and checked after.
build/layout/core.gds: layout/core.tcl layout/mux9.tcl layout/buf.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# Magic extracts every finger as an instance, and ngspice spends tens of milliseconds a kit
# instance expanding its subcircuit in every run. The driver's thousand fingers made each
# whole-circuit run half a minute longer, so these netlists merge parallel fingers. The pad
# cell's plain diodes carry almost no series resistance and stalled the strike, so its netlist
# gives them the 1.11 Ohm of the kit's ESD models.
JUNCTION_OHM := 0
build/layout/esd_in_sim.spice: JUNCTION_OHM := 1.11

build/layout/%_sim.spice: build/layout/%.gds scripts/extract_merged.tcl scripts/merge_fingers.tcl
	@rm -f $@
	CELL=$* JUNCTION_OHM=$(JUNCTION_OHM) $(MAGIC) scripts/extract_merged.tcl > build/layout/$*_sim.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*_sim.log; exit 1; }

build/core/core.spice: spice/core.spice spice/mux9.spice build/cells/tswitch.spice build/cells/buf.spice
	@mkdir -p $(@D)
	{ grep -v '^\.include' spice/core.spice; cat spice/mux9.spice; \
	  for cell in tswitch buf; do \
	    sed -e 's/^\*\*\(\.subckt\|\.ends\)/\1/' -e '/^\*/d' -e '/^\.end$$/d' build/cells/$$cell.spice; \
	  done; } > $@

# DATASHEET CURVES
# doc/plots/*.png are committed, so they are remade only on request, from runs at tt.
# CURVES picks some of them, for example CURVES="wake leadoff layout".
plots: build
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/plots.tcl $(CURVES)

# SIGNATURE TEST
# Outside CI: parameter sets through signoff (sig/sig.toml), then the model's records,
# at most two simulations at a time. Writes doc/signature.md.
SIGNATURE_OPTIONS ?=
signature: build
	tclsh sig/run.tcl $(SIGNATURE_OPTIONS)

# ERROR BUDGET
# The shares of THD, noise and offset, with the core as its schematic so the bus can be probed.
budget: build
	@mkdir -p build/budget
	@set -o pipefail; ( status=0; for corner in tt slow fast; do \
		signoff sim budget/budget.toml split --corner $$corner || status=1; \
		signoff sim budget/budget.toml noise_split --corner $$corner --at vcm=0.2,0.4,0.6 || status=1; \
	done; exit $$status ) 2>&1 | tee build/budget/run.log

# MAIN JOB
scan: build
	signoff sim signoff/mazret.toml scan --corner tt

# PROJECT TESTS
check:
	tclsh tests/run.tcl
	tclsh tests/all.tcl

# SIGN-OFF
test: build check
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

# CROSSINGS OF THE RANGES
# One simulation at a time, outside CI. The ESD strike is unpowered, so it runs once a process.
.PHONY: crossings
CROSSINGS := ss_cold ff_hot_low ss_rc_low_1v62 ss_rc_low_1v98 ff_rc_high_1v62 ff_rc_high_1v98
CROSSING_BENCHES := driver tswitch bias pm clamp
ESD_CROSSINGS := ss_cold ff_hot_low ss_rc_low_1v62 ff_rc_high_1v62

crossings: build
	@mkdir -p build/crossings
	@set -o pipefail; ( status=0; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner || status=1; \
	done; done; \
	for corner in $(ESD_CROSSINGS); do \
		signoff sim crossings/crossings.toml esd --corner $$corner || status=1; \
	done; exit $$status ) 2>&1 | tee build/crossings/run.log

clean:
	rm -rf build
