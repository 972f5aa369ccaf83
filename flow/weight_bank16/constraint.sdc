# 16-tap weight bank timing
current_design weight_bank16

# 50 MHz
create_clock -name clock -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clock]

# RANGE, LOAD, LOAD_RANGE and WEIGHT come from logic on the same clock
set_input_delay 4.0 -clock clock [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# SIGN and MAG drive the tap cells' steering switches
set_output_delay 4.0 -clock clock [all_outputs]
set_load 0.05 [all_outputs]

# 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
