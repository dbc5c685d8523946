# wake_seq at 100 MHz

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Asynchronous inputs
# en reaches the flops only through the synchroniser and the clock gate, and
# its falling edge and rst_n are asynchronous clears. Their release needs no
# recovery check, because every flop's D equals its cleared value in the
# cycle after release except the synchroniser's first stage, which the second
# stage resolves.
set_false_path -from [get_ports {en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {en clk rst_n}]

# Outputs
# bias_en and clamp drive sg13g2_buf_2 ahead of the level shifters, and ready
# goes to the controller, which samples it on clk.
set_output_delay 2.0 -clock clk [get_ports {bias_en clamp ready}]
set_load 0.01 [get_ports {bias_en clamp ready}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
