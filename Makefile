SHELL := /bin/bash
export TMPDIR := /tmp

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := signoff/mazret.toml

.PHONY: all build cells ctrl scan check test pending clean

all: build scan

build: cells ctrl

# LEAF NETLISTS
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< 2>/dev/null
	@grep -q '^\*\*\.subckt $* ' $@

# CONTROLLER AS KIT GATES
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.v: rtl/ctrl.sv scripts/synth.tcl
	@mkdir -p $(@D)
	yosys -q -l build/ctrl/synth.log -c scripts/synth.tcl -- $@

build/ctrl/ctrl.spice: build/ctrl/ctrl.v scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl $< $(HD_SPICE) $@

# MAIN JOB
scan: build
	signoff sim signoff/mazret.toml scan --corner tt

# PROJECT TESTS
check:
	tclsh tests/run.tcl

# SIGN-OFF
test: build check
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

clean:
	rm -rf build
