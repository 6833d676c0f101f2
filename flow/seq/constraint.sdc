# Sequencer constraints
current_design dibor_seq

# Test-mode clock
# The benches run it at 1 MHz, so 100 MHz leaves ample margin.
set clk_period 10.0
set io_fraction 0.2
create_clock -name clk -period $clk_period [get_ports clk]

# Inputs and outputs
set io_delay [expr {$clk_period * $io_fraction}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
