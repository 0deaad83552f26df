# ------------------------------------------------------------------------------
# Makefile    klareg benches, sign-off and tests
# ------------------------------------------------------------------------------
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES  := vout dropout loop psr step startup iq noise bgloop bgstart bgstates supply testmode
TYPICAL  := build/typical

.PHONY: all netlist layout bench crossings split plots test signoff tcltest clean

all: netlist

# ------------------------------------------------------------------------------
# Generated netlist
# ------------------------------------------------------------------------------
# The npn array section of bg_core.spice is typed out by bg_array.tcl. The
# sign-off run compares the committed file with this one.
netlist: build/netlist/bg_core.spice build/bench/string_hints.inc \
         build/bench/bandgap_zero.inc build/bench/klareg_zero.inc \
         build/bench/test_pattern.inc build/testmode/tm_decoder.vvp

build/netlist/bg_core.spice: netlist/bg_array.tcl netlist/bg_core.spice
	mkdir -p build/netlist
	tclsh netlist/bg_array.tcl netlist/bg_core.spice $@

# The rppd string hints of the regulator benches are typed out by
# string_hints.tcl. The sign-off run compares the committed file with this one.
build/bench/string_hints.inc: benches/string_hints.tcl
	mkdir -p build/bench
	tclsh benches/string_hints.tcl $@

# The zero initial conditions of the start-up benches are typed out from the
# hint files by zero_start.tcl. The sign-off run compares the committed files
# with these.
build/bench/%_zero.inc: benches/zero_start.tcl benches/%_hints.inc benches/bandgap_hints.inc
	mkdir -p build/bench
	tclsh benches/zero_start.tcl benches/$*_hints.inc $@

# The test-port pattern of the testmode bench is typed out by
# test_pattern.tcl. The sign-off run compares the committed file with this one.
build/bench/test_pattern.inc: benches/test_pattern.tcl
	mkdir -p build/bench
	tclsh benches/test_pattern.tcl $@

# The decoder's Icarus image for the testmode bench. A failed compile leaves
# no image, so the bench's runs fail at once instead of simulating an old one.
build/testmode/tm_decoder.vvp: rtl/tm_decoder.sv
	mkdir -p build/testmode
	rm -f $@
	iverilog -g2012 -s tm_decoder -o $@.part $<
	mv $@.part $@

# Terminal nodes of every MOS and npn, saved by the supply bench, with the
# drawn bg_core as it is simulated
build/bench/device_nodes.inc: benches/devices.tcl $(wildcard netlist/*.spice) build/layout/bg_core.pex.spice
	mkdir -p build/bench
	tclsh benches/devices.tcl saves netlist/klareg.spice \
	    "xdut vin 0 vout vout atest tck tdi ten trst_n klareg" build/layout/bg_core.pex.spice > $@.part
	mv $@.part $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/bg_core.gds build/layout/bg_core.pex.spice build/bench/device_nodes.inc

build/layout/bg_core.gds: layout/bg_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bg_core.tcl \
	    < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	grep '^bg_core:' build/layout/magic.log

# Magic's netlist of the drawn core, as both configurations simulate it.
# Its npn13G2 instances come without the selft=0 of the schematic, and the
# kit's self-heating node then stalls the operating point at -40 C, so the
# setting is carried over. The dummy ring units, with collector, base and
# emitter on VSS, are left out as LVS leaves them out, because their internal
# nodes make the operating point singular.
build/layout/bg_core.pex.spice: build/layout/bg_core.gds netlist/bg_core.spice signoff/bg_core.toml
	$(SIGNOFF) extract signoff/bg_core.toml bg_core -D extracted= --out build/layout/extract --to build/layout/extract
	awk '$$0 ~ / npn13g2 / { if ($$2 == $$3 && $$3 == $$4) next; $$0 = $$0 " selft=0" } { print }' \
	    build/layout/extract/bg_core.spice > $@.part
	grep -q 'npn13g2.*selft=0' $@.part
	mv $@.part $@

layout/bg_core.png: build/layout/bg_core.gds layout/picture.py
	$(PYTHON) layout/picture.py build/layout/bg_core.gds $@

# ------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------
bench: netlist layout
	rm -rf $(TYPICAL)
	$(SIGNOFF) sim signoff/klareg.toml $(BENCHES) --corner typical --samples 0 \
	    -j $(JOBS) --out $(TYPICAL); \
	status=$$?; \
	cat $(TYPICAL)/spec/table.md; \
	exit $$status

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, outside the sign-off
# ------------------------------------------------------------------------------
CROSSINGS := ss_cold_low ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs

crossings: netlist layout
	status=0; \
	corners=$$(echo $(CROSSINGS) | tr ' ' ,); \
	$(SIGNOFF) sim crossings/crossings.toml vout loop startup --corner $$corners \
	    --samples 0 --at iload=0.1m,10m -j $(JOBS) --out build/crossings/regulator || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml bgstart --corner $$corners \
	    --samples 0 -j $(JOBS) --out build/crossings/bandgap || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Mismatch split of VOUT by device group, outside the sign-off
# ------------------------------------------------------------------------------
# Each group's copy of the project has mm_ok=0 on every kit device outside the
# group (benches/split.tcl), and its vout bench runs with 30 samples on the
# schematic core at typical, 85 C, VIN 1.6 V and 10 mA. signoff sim prints the
# sigma of VOUT of each group.
SPLIT_GROUPS := bg_npn bg_res bg_mirror amp_pair amp_load ea_pair ea_load divider other

split: netlist layout
	status=0; \
	for group in $(SPLIT_GROUPS); do \
	    copy=build/split/$$group; \
	    rm -rf $$copy; mkdir -p $$copy/build; \
	    cp -r benches signoff $$copy/ && cp -r build/layout build/bench $$copy/build/ && \
	    tclsh benches/split.tcl $$group netlist $$copy/netlist || exit 1; \
	    echo "== $$group"; \
	    (cd $$copy && $(SIGNOFF) sim signoff/klareg.toml vout --schematic --corner typical \
	        --samples 30 --at vdd=1.6 --at iload=10m --at temp=85 -j $(JOBS) \
	        --out $(CURDIR)/build/split/out_$$group) > build/split/$$group.log 2>&1 || status=1; \
	    grep mismatch build/split/$$group.log || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
# Drawn from the data of the last signoff run of klareg.toml. CI writes them
# under build/ to show that they can be made; the datasheet's copies in
# doc/plots come from the CI run that its figures name.
PLOTS ?= doc/plots

plots:
	tclsh doc/plots.tcl build/signoff/klareg/spec $(PLOTS) build/plots_data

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
