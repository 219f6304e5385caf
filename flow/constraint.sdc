current_design rhiqcol_sequencer

# CLOCK
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.03 [all_outputs]

# code[3:0] comes from the encoder's flip-flops on the same clock, behind the clock
# driver's two stages. The bounds are the encoder's simulated clock to output from the
# quantizer's clk pin, the latest at ss_n40C_1v71 and the earliest at ff_105C_1v89. The
# driver's delay is inside them, so with clk taken from that pin no insertion difference is
# added. This block's own clock tree, the clock gate included, is propagated on the
# capture side, so the hold check counts its latency and the flow adds delay where needed.
set_input_delay -clock clk -max 0.93 [get_ports {code[*]}]
set_input_delay -clock clk -min 0.54 [get_ports {code[*]}]

set tester_inputs [get_ports {rst_n start}]
set_input_delay -clock clk -max 5.0 $tester_inputs
set_input_delay -clock clk -min 0.5 $tester_inputs

set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
