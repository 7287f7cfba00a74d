current_design kolstep_trim_sar

set clock_period 1000.0
create_clock -name trim_clock -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks trim_clock]
set_clock_transition 0.5 [get_clocks trim_clock]

# ports
# trim_start, trim_load, trim_in and rst_n come from the tester or the controller in
# the same clock domain, and trim_code and trim_done feed the trim DAC drivers and the
# tester pins. A fifth of the period each way covers their wiring and buffers.
# cmp gets the same budget, although each decision is sampled a whole period after the
# comparator has resolved. The min delay stays at zero so that hold is judged against
# an input that changes right at the clock edge.
set io_delay [expr {0.2 * $clock_period}]
set data_inputs [get_ports {trim_start trim_load trim_in[*] cmp rst_n}]
set_input_delay -max $io_delay -clock trim_clock $data_inputs
set_input_delay -min 0.0 -clock trim_clock $data_inputs
set_output_delay -max $io_delay -clock trim_clock [all_outputs]
set_output_delay -min 0.0 -clock trim_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
