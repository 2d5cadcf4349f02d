# CLOCK
# clk is the reference clock, the one that drives the macro's ref pin.
create_clock -name clk -period 10.0 [get_ports clk]

# MACRO OUTPUTS
# q of the evaluation begun at one ref edge settles within 8.04 ns of it (6.60 ns measured at
# slow_cold) and holds until 0.82 ns after the next (0.96 ns measured at fast_hot).
set_input_delay -clock clk -max 8.04 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.82 [get_ports {q[*]}]

# MICROCONTROLLER REGISTERS
# The controls come from registers on clk and the status goes back to registers on clk,
# each with 3 ns of the period for its side of the path. The reset is timed as well.
set controls [get_ports {rst_n start wait_cycles[*] capture_cycles[*] count_sel[*]}]
set_input_delay -clock clk -max 3.0 $controls
set_input_delay -clock clk -min 0.5 $controls
set status [get_ports {pd busy done count[*]}]
set_output_delay -clock clk -max 3.0 $status
set_output_delay -clock clk -min -0.2 $status

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
