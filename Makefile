# KADRA analog macro, loop filter and benches

SHELL := /bin/bash
TCLSH ?= tclsh
CONFIG := signoff/kadra.toml
CORNER ?= tt

.PHONY: all setup netlist rtl loop flow test unit signoff plots tdc-inl-plot noise-check clean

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

# INL by code over the tdc_mismatch seeds of one run folder
INL_RUN ?= build/signoff/kadra/spec/tdc_mismatch/ss
INL_TITLE ?= TDC INL by code over 10 mismatch seeds (tdc_mismatch at ss, $(INL_RUN))
tdc-inl-plot:
	python3 scripts/plot_tdc_inl.py $(INL_RUN)/inl_by_code.csv doc/tdc_inl_ss.png --title "$(INL_TITLE)"

# DCO period jitter with injected device noise against the noise budget, outside CI
noise-check: netlist
	$(TCLSH) scripts/dco_noise_check.tcl $(CORNER)

clean:
	rm -rf build spec
