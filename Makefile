# ------------------------------------------------------------------------------
# Makefile    klareg benches, sign-off and tests
# ------------------------------------------------------------------------------
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := vout dropout loop psr step startup iq noise bgloop bgstart bgdip
TYPICAL  := build/typical

.PHONY: all netlist layout bench test signoff tcltest clean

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
# Layout
# ------------------------------------------------------------------------------
# LVS reads bg_core.spice without its wire loads, which the drawn core replaces.
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/bg_core.gds build/layout/bg_core.spice

build/layout/bg_core.gds: layout/bg_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bg_core.tcl \
	    < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	grep '^bg_core:' build/layout/magic.log

build/layout/bg_core.spice: netlist/bg_core.spice
	mkdir -p build/layout
	grep -v cparasitic netlist/bg_core.spice > $@

layout/bg_core.png: build/layout/bg_core.gds layout/picture.py
	$(PYTHON) layout/picture.py build/layout/bg_core.gds $@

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
test: netlist layout signoff tcltest

signoff:
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

tcltest:
	tclsh tests/all.tcl

clean:
	rm -rf build
