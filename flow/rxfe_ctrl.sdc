create_clock -name sclk -period 20 [get_ports sclk]

# sload clocks the frame toggle and the code registers. The serial port keeps sclk idle while
# sload rises, taken here as half a period after the last rising sclk edge and half a period
# before the next, so the crossings both ways get 10 ns of setup and of hold.
create_clock -name sload -period 20 -waveform {10 20} [get_ports sload]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock sclk -max 4.0 $inputs
set_input_delay -clock sclk -min 0.0 $inputs
set_output_delay -clock sload -max 4.0 [all_outputs]
set_output_delay -clock sload -min 0.0 [all_outputs]
