# sieve_cal: the calibration logic's constraints
# clk_cal is PHI1 buffered in sieve_clk: 25.0 ns, high for 11.5 ns from its rise
current_design sieve_cal

set period 25.0
create_clock -name clk_cal -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cal]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the pins see kit cells: a minimum buffer drives each input, and each output drives a buffer's input
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# cmp: the latch decides at the fall of PHI1 (11.5 ns after the rise) within 3 ns, and holds until the next strobe
set_input_delay -clock clk_cal -max 15.0 [get_ports cmp]
set_input_delay -clock clk_cal -min 11.5 [get_ports cmp]

# rstn, trim_ovr and trim_in come from the chip's logic on the same clock's domain or held static; both go through
# two-flop synchronisers (rstn as an asynchronous reset), and trim_in is taken only while trim_ovr is synchronised high
set_input_delay -clock clk_cal -max 5.0 [get_ports {rstn trim_ovr trim_in[*]}]
set_input_delay -clock clk_cal -min 0.5 [get_ports {rstn trim_ovr trim_in[*]}]

# strobe_en must reach the strobe gate before PHI1 falls, 11.5 ns after the rise, less 1 ns for the gate
set_output_delay -clock clk_cal -max 14.5 [get_ports strobe_en]
set_output_delay -clock clk_cal -min 0.0 [get_ports strobe_en]
# the trim bits, cal and pol settle the analog for 8 cycles before a strobe; done and sat are flags
set_output_delay -clock clk_cal -max 5.0 [get_ports {trim[*] cal pol done sat}]
set_output_delay -clock clk_cal -min 0.0 [get_ports {trim[*] cal pol done sat}]
