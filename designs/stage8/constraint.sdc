# stage8 has no clock. A virtual clock only gives OpenSTA a reference for
# the input/output delays, so every path from an input to an output (data
# rails to QT/QF, rack to QT/QF, rails to lack_n) is timed against it.
current_design stage8
create_clock -name vclk -period 5.0
set_input_delay  0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
