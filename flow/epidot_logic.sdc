# Timing constraints of epidot_logic

# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

# clocks
set word_period 10.0
set serial_period 5.0
set strobe_period 5.0
set io_fraction 0.3

create_clock -name clk -period $word_period [get_ports clk]
create_clock -name clk200 -period $serial_period [get_ports clk200]
create_clock -name ck4 -period $strobe_period [get_ports ck4]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ck4 is the divided strobe from the receiver, asynchronous to the word clock. Its crossings are
# bounded without clock latency instead of being cut by clock groups, so a slow crossing still shows
# as a setup miss. The Gray pointers and the word they point to get one strobe period. The burst
# length, bit slip, gate and clear that go the other way settle at least one word clock before the
# gate opens and ck4 starts, so they get one word clock.
set_max_delay -ignore_clock_latency $strobe_period -from [get_clocks ck4] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $word_period -from [get_clocks clk] -to [get_clocks ck4]
set_false_path -hold -from [get_clocks ck4] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks ck4]

# drivers and loads
set data_inputs [get_ports {rst_n idle_request write_command write_words* read_valid read_data*
    reg_address* reg_write reg_write_data* comparator_up code_line_return}]
set strobe_inputs [get_ports rx_byte*]
set serial_outputs [get_ports {tx_byte* drive_enable strobe_enable}]
set word_outputs [get_ports {write_ready train_request write_data* write_valid read_ready ready
    reg_read_data* comparator_select comparator_clock replica_pd* replica_pu* pic_enable vref_fast
    bias_enable code_line terminator_on pu_major* pu_minor* pd_major* pd_minor* strobe_gate
    delay_code* status* cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $data_inputs $strobe_inputs]
set_load 0.02 [all_outputs]

# The reset and the memory's write enables reach hundreds of registers. A fanout limit makes the
# resizer build trees for them rather than chains of buffers.
set_max_fanout 16 [current_design]

# port delays
set word_clock [at_mean_arrival clk]
set serial_clock [at_mean_arrival clk200]
set strobe_clock [at_mean_arrival ck4]

set_input_delay {*}$word_clock -max [expr {$io_fraction * $word_period}] $data_inputs
set_input_delay {*}$word_clock -min 0.0 $data_inputs
set_input_delay {*}$strobe_clock -max [expr {$io_fraction * $strobe_period}] $strobe_inputs
set_input_delay {*}$strobe_clock -min 0.0 $strobe_inputs
set_output_delay {*}$word_clock -max [expr {$io_fraction * $word_period}] $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs
set_output_delay {*}$serial_clock -max [expr {$io_fraction * $serial_period}] $serial_outputs
set_output_delay {*}$serial_clock -min 0.0 $serial_outputs
