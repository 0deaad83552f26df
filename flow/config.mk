# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the test-port decoder
# ------------------------------------------------------------------------------
DECODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DECODER_ROOT := $(patsubst %/,%,$(dir $(DECODER_FLOW)))

# design
export DESIGN_NAME        = tm_decoder
export DESIGN_NICKNAME    = tm_decoder
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(DECODER_ROOT)/rtl/tm_decoder.sv
export SDC_FILE           = $(DECODER_FLOW)/tm_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# Both Liberty corners, so that repair sees the slow setup and the fast hold
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.6

# Liberty's fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS        = $(DECODER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(DECODER_FLOW)/fastroute.tcl

# Decap cells break Metal1 rules, so fill with fill cells alone
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
