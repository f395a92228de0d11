# Trim controller constraints

# Clock
# The trim clock runs at 10 MHz. It is timed at 50 MHz so that the datasheet can give a range up to that.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every input comes through an sg13g2_buf_1, and every output drives one sg13g2_buf_2 (2.6 fF) and its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Asynchronous inputs
# trim_start and ready each land on the first stage of a two-stage synchroniser, cmp on its single stage, range on the range
# latch, and por_n is the asynchronous reset. Its release is not synchronised, which is safe because run
# stays low for two clocks after it, so a register that leaves reset one edge late changes nothing. Each
# keeps a bound of half a period to its registers, and no hold or removal check.
set asynchronous_inputs [get_ports {trim_start ready cmp range por_n}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Range latch
# Its gate is the enable register, which moves on rising edges of clk only, so this clock times the latch.
set range_gate [get_pins -of_objects [get_cells -filter "ref_name == sg13g2_dllrq_1"] -filter "name == GATE_N"]
create_generated_clock -name range_gate -source [get_ports clk] -edges {1 3 5} $range_gate

# Outputs
# code, done, enable and range_hold go through buffers to static loads (DAC switches, enable level shifter,
# range switches, trim_done pin).
# The bias has three clocks from a code change to the sample of cmp, so half a period is left outside.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
