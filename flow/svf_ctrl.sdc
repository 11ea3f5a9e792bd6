# Port delays count from the mean clock arrival at the registers, once the tree is built.
source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT GROUPS
# The reset and the inputs sampled by two-flop synchronisers (comparator, test port) are
# asynchronous to clk. Every other input comes from the microcontroller or the synthesizer on clk.
set asynchronous_names {rst_n cmp_out tm_en sclk sdi}
set asynchronous [get_ports -quiet $asynchronous_names]
set synchronous {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni $asynchronous_names} { lappend synchronous $port }
}
set outputs [all_outputs]

# ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 $outputs
set_max_fanout 8 [current_design]

# PORT BUDGETS
# Half a period outside for the synchronous inputs, and half a period for the wires from the
# outputs to the analog macro's code lines and the synthesizer.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $synchronous
set_input_delay {*}$outside -min 0.0 $synchronous
set_output_delay {*}$outside -max [expr {0.5 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS INPUTS
# Their first flops resolve metastability, so only a bound of half a period from the port to
# the first flop is kept, and no hold check.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
