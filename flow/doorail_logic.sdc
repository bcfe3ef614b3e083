# doorail logic constraints

# REF clock
create_clock -name REF -period 31.25 [get_ports ref_clk]

# DIV clock
# DIV runs fastest with the ring at the top of its range at ff (1.10 GHz) and N = 8, 137 MHz.
create_clock -name DIV -period 7.0 [get_ports div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
# REF, DIV and BB arrive through the top level's kit buffers, and every output drives one.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports ref_clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {div bb}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n reg_we reg_addr* reg_data*}]
set_load 0.01 [all_outputs]

# Register bus
set_input_delay -clock REF -max 12.0 [get_ports {reg_we reg_addr* reg_data*}]
set_input_delay -clock REF -min 0.0 [get_ports {reg_we reg_addr* reg_data*}]

# Outputs
set_output_delay -clock REF -max 6.0 [all_outputs]
set_output_delay -clock REF -min 0.0 [all_outputs]

# BB follows the later of the REF and DIV edges by the detector's delay, which lies within one
# output period plus 1 ns of REF's rising edge in a relock, and it is sampled on REF's falling edge.
set_input_delay -clock REF -max 6.0 [get_ports bb]
set_input_delay -clock REF -min 0.0 [get_ports bb]

# Reset
# The reset clears the synchroniser at once and its release is synchronised to REF, so only a
# bound on the net stands and its removal check is false.
set_input_delay -clock REF 0.0 [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DIV to REF
# The edge count crosses in Gray code and REF's falling edge samples it, so a bit late by less
# than one DIV period leaves the sample one count off at most; the bound holds that skew and the
# hold check of an asynchronous sample is false.
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks DIV] -to [get_clocks REF]
set_false_path -hold -from [get_clocks DIV] -to [get_clocks REF]

# REF to DIV
# Only the synchronised reset reaches the DIV registers, and it is released while the logic
# holds the divider in reset (RSTB low), so DIV is still; the bound keeps the net short and the
# removal check is false.
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks REF] -to [get_clocks DIV]
set_false_path -hold -from [get_clocks REF] -to [get_clocks DIV]
