current_design idac8_logic

# STROBE CLOCK
create_clock -name strobe -period 100 [get_ports strobe]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS
# Inputs come through kit buffers on VDDD. Each output drives one driver's input inverter (about
# 2 fF) and its wire, taken together as 20 fF.
set inputs [list {*}[get_ports code*] [get_ports test_en] [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Every input is timed from the STROBE edge with no delay. A release of RST_N or TEST_EN at the
# same instant as a strobe must then reach the counter after that strobe, and the flow delays the
# clear to meet the removal check.
set_input_delay 0 -clock strobe $inputs
set_output_delay 0 -clock strobe [all_outputs]

# CODE, TEST_EN AND RST_N TO THE ENABLES
set_max_delay 20 -from $inputs -to [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
