# ------------------------------------------------------------------------------
# constraint.sdc  clocks and derates of the VCO counter
# ------------------------------------------------------------------------------

current_design vco_counter

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# VCO_CLK is timed at 30 MHz, 1.5 times the nominal VCO, for margin at the
# fast end of the test sweep.
create_clock -name REF_CLK -period 100.0  [get_ports REF_CLK]
create_clock -name VCO_CLK -period 33.333 [get_ports VCO_CLK]
set_clock_uncertainty 0.2 [all_clocks]

# Every crossing goes through a two-flop synchroniser.
set_clock_groups -asynchronous -group REF_CLK -group VCO_CLK

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# START is synchronised inside. RST_N is released while every flop holds its
# reset value and sees only idle inputs, so its release is not timed.
set_false_path -from [get_ports {START RST_N}]

set_input_transition 1.0                  [all_inputs]
set_load             0.05                 [all_outputs]
set_output_delay     20.0 -clock REF_CLK  [get_ports DONE]
set_output_delay     6.0  -clock VCO_CLK  [get_ports {COUNT[*]}]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
