# CLOCK
# TCK from the tester, 10 MHz at most
create_clock -name tck -period 100 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TESTER INPUTS
# The tester drives TDI, TRST_N and PD on falling TCK and the logic samples on rising
# TCK. 10 ns either side of the falling edge covers the tester's edge placement and the
# skew between TCK and the data on their way to the macro.
set tester_inputs [get_ports {tdi trst_n pd}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock tck -clock_fall -max 10 $tester_inputs
set_input_delay -clock tck -clock_fall -min -10 $tester_inputs

# LEVEL SHIFTER OUTPUTS
# Each output drives one sg13g2_buf_1 (2.3 fF) and a short wire. ls_up rises in about
# 20 ns at its slow corner, so an output must settle 20 ns before the next rising TCK
# for the selection to reach VDDA within the cycle. The level shifters sample nothing,
# so the hold budget is zero.
set shifter_outputs [get_ports {test_en sel_vbg sel_vbe}]
set_load 0.005 $shifter_outputs
set_output_delay -clock tck -max 20 $shifter_outputs
set_output_delay -clock tck -min 0 $shifter_outputs
