# sequencer at 29.53125 MHz
set period 33.86
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins of the macro
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# D comes from the quantizer's SR latch, which decides after the CLK fall that ends phase 1.
# We allow 3 ns for the strobe, the latch at the slow corner and the wire, and 0.5 ns at best.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports D]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports D]

# The outputs are taken on a later CLK rise, and a fifth of the period is left to the receiver.
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {RST DOUT VALID}]
set_output_delay -clock clk -min 0 [get_ports {RST DOUT VALID}]

# PD clears the flops directly and its release passes the two-flop synchroniser. At that release
# the DOUT flop's next state is low too, so no path from PD is timed.
set_false_path -from [get_ports PD]
