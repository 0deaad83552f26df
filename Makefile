# ------------------------------------------------------------------------------
# Makefile    klareg benches, sign-off and tests
# ------------------------------------------------------------------------------
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := vout dropout loop psr step startup iq noise bgloop bgstart supply
TYPICAL  := build/typical

.PHONY: all netlist bench test signoff tcltest clean

all: netlist

# ------------------------------------------------------------------------------
# Generated netlist
# ------------------------------------------------------------------------------
# The npn array section of bg_core.spice is typed out by bg_array.tcl. The
# sign-off run compares the committed file with this one.
netlist: build/netlist/bg_core.spice

build/netlist/bg_core.spice: netlist/bg_array.tcl netlist/bg_core.spice
	mkdir -p build/netlist
	tclsh netlist/bg_array.tcl netlist/bg_core.spice $@

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------
bench: netlist
	rm -rf $(TYPICAL)
	$(SIGNOFF) sim signoff/klareg.toml $(BENCHES) --corner typical --samples 0 \
	    -j $(JOBS) --out $(TYPICAL); \
	status=$$?; \
	cat $(TYPICAL)/spec/table.md; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: netlist signoff tcltest

signoff:
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

tcltest:
	tclsh tests/all.tcl

clean:
	rm -rf build
