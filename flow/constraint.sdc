# Phase generator timing

current_design phase_gen

# 80 MHz master clock
create_clock -name clk -period 12.5 [get_ports clk]

# rst_n is released and slow and fast are set by the chip's own logic on clk, so a fifth of the period covers its clock-to-output and wiring
set_input_delay 2.5 -clock clk [get_ports {rst_n slow fast}]

# a small kit buffer drives each of those inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n slow fast}]

# the kit buffers after the outputs and their wires to the switch gates get a fifth of the period, the same budget as the inputs
set_output_delay 2.5 -clock clk [all_outputs]

# input of sg13g2_buf_16 (17 fF) on the switch phases, and of sg13g2_buf_4 (3.7 fF) on phi1e and hold, each with a few fF of wire
set_load 0.020 [get_ports {phi1 phi1_b phi2 phi2_b}]
set_load 0.006 [get_ports {phi1e phi1e_b hold}]

# the flow repairs against the same 5% derate as the slack is judged with
set_timing_derate -early 0.95
set_timing_derate -late 1.05
