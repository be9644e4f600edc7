# Sequencer timing

set clk_period 100.0
set port_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# Budget the ports as a tester would
# The asynchronous inputs and rst_n keep plain delays, so their paths into the
# synchronisers, the reset pins and the gated outputs stay timed.
set inputs [all_inputs -no_clocks]
set_input_delay -max $port_budget -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $port_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
