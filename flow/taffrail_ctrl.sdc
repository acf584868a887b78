# taffrail_ctrl constraints

# Reference at 8 ns. Its duty is 50 +- 5 %, and 55 % high leaves the least low phase (3.6 ns) for the
# fall-to-rise paths: the second Gray sample through the conversion tree into the binary register.
create_clock -name ref_clk -period 8.0 -waveform {0 4.4} [get_ports ref_clk]

# Divider output. Its shortest cycle is ratio 20 (23 less the modulator's 3), 6.67 to 6.70 ns between 3.000
# and 2.985 GHz, and 6.5 ns stays below that.
create_clock -name fdiv -period 6.5 [get_ports fdiv]

# Jitter and supply noise on the trees, taken off each period at setup
set_clock_uncertainty -setup 0.15 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]
set_clock_uncertainty -setup 0.25 [get_clocks fdiv]
set_clock_uncertainty -hold 0.05 [get_clocks fdiv]

# The rise-to-fall paths (the released reference reset into the 28 falling-edge flops' recovery) are
# worst at 45 % high, so they get the 0.8 ns that the waveform above gives them over 3.6 ns.
set_clock_uncertainty -setup 0.95 -rise_from [get_clocks ref_clk] -fall_to [get_clocks ref_clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports driven by a 4x buffer and loaded with 10 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set ref_outside [at_mean_arrival ref_clk]
set fdiv_outside [at_mean_arrival fdiv]

# Register port, synchronous to ref_clk. 40 % of the cycle is left outside each way, so the combinational
# read of reg_addr into reg_rdata keeps 1.6 ns.
set register_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ne "rst_n"} { lappend register_inputs $port }
}
set_input_delay {*}$ref_outside -max 3.2 $register_inputs
set_input_delay {*}$ref_outside -min 0.4 $register_inputs
set_output_delay {*}$ref_outside -max 3.2 [get_ports {reg_rdata[*]}]
set_output_delay {*}$ref_outside -min 0.0 [get_ports {reg_rdata[*]}]

# Every other output but the divider's ratio leaves from a reference flip-flop (analog controls and status).
# Half a cycle is left outside.
set reference_outputs {}
foreach port [all_outputs] {
    if {![regexp {^(reg_rdata|p)\[} [get_full_name $port]]} { lappend reference_outputs $port }
}
set_output_delay {*}$ref_outside -max 4.0 $reference_outputs
set_output_delay {*}$ref_outside -min 0.0 $reference_outputs

# The divider's ratio leaves from an fdiv flop; half an fdiv cycle is left to the divider
set_output_delay {*}$fdiv_outside -max 3.25 [get_ports {p[*]}]
set_output_delay {*}$fdiv_outside -min 0.0 [get_ports {p[*]}]

# rst_n is asynchronous and reaches only the synchronisers' reset pins. Bound it and drop its hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 3.0
set_false_path -hold -from [get_ports rst_n]

# Bound the crossings both ways (spread request, Gray count) below one fdiv cycle, with no hold check
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fdiv] 6.0
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_clk] 6.0
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]

# Gray bus, bounded to its first sampling flops' D pins so that its skew stays well under one fdiv cycle.
# Synthesis merges the top Gray bit into the binary counter, so the bound can't start at the Gray flops.
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to [get_pins {*gray_meta*/D}] 3.0
