# KADRA analog macro, loop filter and benches

SHELL := /bin/bash
TCLSH ?= tclsh
CONFIG := signoff/kadra.toml
CORNER ?= tt

.PHONY: all setup netlist rtl loop flow test unit signoff plots clean

all: netlist rtl loop

setup:
	$(TCLSH) scripts/setup.tcl

netlist: setup
	$(TCLSH) scripts/netlist.tcl build/netlist

rtl: setup
	$(TCLSH) scripts/rtl.tcl build/rtl

# Whole transistor loop at one corner, the main job
loop: netlist rtl
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The logic's stock OpenROAD flow (asap7, two threads) in build/flow
flow:
	$(TCLSH) scripts/flow.tcl build/flow

test: netlist rtl unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

plots: netlist rtl
	$(TCLSH) scripts/plots.tcl

clean:
	rm -rf build spec
