set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# code from core-domain registers on clk
set_input_delay -max $io_delay -clock clk [get_ports {code[*]}]
set_input_delay -min 0 -clock clk [get_ports {code[*]}]

# level-shifter inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# The tester pins and rst_n change with no relation to clk. Each tester pin passes a two-flop
# synchronizer and rst_n is released through one, so their paths to the first stage are bounded
# rather than false, with no hold or removal check. The zero input delay only ties them to clk, so
# that no port is left unconstrained.
set async_inputs [get_ports {test_en strobe sel_lad rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
