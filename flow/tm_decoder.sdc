# ------------------------------------------------------------------------------
# tm_decoder.sdc    timing constraints of the test-port decoder
# ------------------------------------------------------------------------------
current_design tm_decoder

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name TCK -period 40.0 [get_ports TCK]
set_clock_uncertainty -setup 0.20 [get_clocks TCK]
set_clock_uncertainty -hold  0.05 [get_clocks TCK]

# 5% on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The tester drives its pads at VDDC, the decoder's own supply, so every input
# arrives through a pad buffer with no level shift, and the slow and fast
# Liberty corners (1.08 and 1.32 V) span VDDC.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The tester moves TDI and TEN on the falling TCK edge, with up to 5 ns of
# skew between its channels.
set_input_delay -clock TCK -clock_fall -max  5.0 [get_ports {TDI TEN}]
set_input_delay -clock TCK -clock_fall -min -5.0 [get_ports {TDI TEN}]

# TRST_N is released by the tester like TDI. CLR_N comes from the VDDC
# detector of the test domain with no relation to TCK, but TEN is low while
# it is asserted, so every register's next state is its reset state and a
# release near an edge changes nothing. Both get the tester's budget, so that
# recovery and removal are timed.
set_input_delay -clock TCK -clock_fall -max  5.0 [get_ports {TRST_N CLR_N}]
set_input_delay -clock TCK -clock_fall -min -5.0 [get_ports {TRST_N CLR_N}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# PATH drives the inputs of the tm_shift level shifters (about 4 fF of hv gate
# each) over a route to the test domain. The shifters and the mux settle in
# microseconds and sample nothing, so PATH need only settle within one TCK
# period.
set_load 0.020 [all_outputs]
set_output_delay -clock TCK -max 0.0 [all_outputs]
set_output_delay -clock TCK -min 0.0 [all_outputs]
