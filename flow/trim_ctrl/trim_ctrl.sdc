# trim_ctrl constraints

# Tester clock
# CLK comes from the tester at 2 MHz, so the period is 500 ns.
create_clock -name CLK -period 500 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Pin drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Tester inputs
# The tester program must move TEST, RST_N and TRIM_PIN within 50 ns after a rising edge of CLK.
set tester_inputs [get_ports {TEST RST_N TRIM_PIN[*]}]
set_input_delay -clock CLK -max 50 $tester_inputs
set_input_delay -clock CLK -min 0 $tester_inputs

# Comparator input
# TRIM_CMP has no clock of its own. trimcomp settles within 200 ns of each new trial code, so TRIM_CMP is
# budgeted to arrive 200 ns after the edge, and for hold it may change right at the edge.
set_input_delay -clock CLK -max 200 [get_ports TRIM_CMP]
set_input_delay -clock CLK -min 0 [get_ports TRIM_CMP]

# Outputs
# DONE and TRIM must be settled half a period after the edge, for the tester's strobe and for linamp's trim DAC.
set_output_delay -clock CLK -max 250 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
