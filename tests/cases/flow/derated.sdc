###############################################################################
# Created by write_sdc
###############################################################################
current_design taffrail_ctrl
create_clock -name ref_clk -period 8.0000 -waveform {0.0000 4.4000} [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name fdiv -period 6.5000 [get_ports {fdiv}]
set_propagated_clock [get_clocks {fdiv}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
