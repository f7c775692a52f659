# Correction logic timing

current_design correction

# Converter clock at its fastest
create_clock -name clk -period 100.0 [get_ports clk]

# Decisions by launching edge
set fall_launched [get_ports {hi[0] lo[0] hi[2] lo[2] hi[4] lo[4] flash[*]}]
set rise_launched [get_ports {hi[1] lo[1] hi[3] lo[3] hi[5] lo[5]}]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Comparator decisions
# A comparator decides within 3 ns of the edge that launches it and resets no earlier than
# 1.5 ns after the edge that captures it. The reset is the real hold hazard, so it is added as a
# -min delay on the capturing edge.
set_input_delay -clock clk -clock_fall -max 3.0 $fall_launched
set_input_delay -clock clk -clock_fall -min 0.0 $fall_launched
set_input_delay -clock clk -min 1.5 -add_delay $fall_launched
set_input_delay -clock clk -max 3.0 $rise_launched
set_input_delay -clock clk -min 0.0 $rise_launched
set_input_delay -clock clk -clock_fall -min 1.5 -add_delay $rise_launched

# Reset release
# The converter's control releases rst_n 1 ns to 20 ns after a rising edge, which keeps it clear
# of both edges, so recovery and removal are timed on both register banks.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# Outputs
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
