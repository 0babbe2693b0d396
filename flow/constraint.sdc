# ------------------------------------------------------------------------------
# constraint.sdc    timing constraints of trim_ctrl
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set clk_period 20.0
set io_budget  [expr {0.2 * $clk_period}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

set_operating_conditions -analysis_type on_chip_variation

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set data_inputs [get_ports {rst_n en sel[*] bias_good cmp_cal cmp_trim}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Before the tree this is the ideal edge. Once ::clock_tree_built is set, the
# delays count from the register clock pin nearest the mean arrival.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $io_budget $data_inputs
set_input_delay  {*}$outside -min 0.0        $data_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0        [all_outputs]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# rst_n reaches only the clear pins of the two-flop reset synchroniser. Its
# release is asynchronous to clk by design and the synchroniser absorbs a
# release inside the removal window, so removal is not timed. Recovery stays
# bounded by the input budget above.
set_false_path -hold -from [get_ports rst_n]
