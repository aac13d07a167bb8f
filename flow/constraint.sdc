# Gain logic: 100 MHz clk, ports at 20% of the period, 5% derate early and late.
set period 10.0
set io_share 0.2   ;# the VGA's controller and level shifters take the rest

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]   ;# a level shifter's input and 100 um of wire

set_input_delay  [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
