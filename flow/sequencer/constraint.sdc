# ----------------------------------------------------------------------------
# constraint.sdc    200 MHz clock, port budgets and 5% derate
# ----------------------------------------------------------------------------

current_design column_sequencer

set clock_period 5.0
set port_budget  1.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  $port_budget -clock clk [get_ports {rst_n test_mode gain_2x}]
set_output_delay $port_budget -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
