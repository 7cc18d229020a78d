current_design sar

set period 20000.0
set decision_ns 10.0
set array_ns 10.0
set crossing_ns 10.0

# CLOCK
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# A CODE bit carries 30 fF of wire and the array's bit gates, rounded up to 50 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# DECISION
# DEC, CODE and DONE are timed from CLK at the pin, not from the tree, because the switches
# that strobe the comparator and gate the array take CLK straight from the pin.
set_input_delay -clock clk -max $decision_ns [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# CODE AND DONE
# The array's bits are gated by phi2, which rises one non-overlap gap after CLK falls, so CODE
# must settle within array_ns of the falling edge that launched it. The output delay takes the
# rest of the period up to the next falling edge.
set_output_delay -clock clk -clock_fall -max [expr {$period - $array_ns}] [get_ports {code[*] done}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {code[*] done}]

# ASYNCHRONOUS AND STATIC INPUTS
set_input_delay -clock clk 0 [get_ports {trim rst_n fuse[*]}]

# TRIM and the release of RST_N reach the search through the two-stage synchroniser, and the
# search flip-flops are idle whenever RST_N is released. Only the delay to the flip-flops is
# bounded, and the hold and removal checks are dropped.
set_max_delay $crossing_ns -ignore_clock_latency -from [get_ports {trim rst_n}]
set_false_path -hold -from [get_ports {trim rst_n}]

# FUSE is programmed at test and never changes while the channel runs.
set_false_path -from [get_ports {fuse[*]}]
