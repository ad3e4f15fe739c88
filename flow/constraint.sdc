# pll_ctrl constraints

current_design pll_ctrl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The highest ring frequency with the divider running is 964 MHz (typical corner, the band that the search picks for
# N = 12 with VCTRL at 0 V, divider need in "Divider speed against the ring"). Divided by N = 8 that is 120.5 MHz.
create_clock -name fb_clk -period 8.3 [get_ports fb_clk]

# The Gray count crosses into ref_clk through two flip-flops on the falling edge, so no path between the clocks is timed.
set_clock_groups -asynchronous -group {ref_clk} -group {fb_clk}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ref_clk fb_clk}]
set_load 0.01 [all_outputs]

# Register port, launched and captured by the host's own ref_clk registers
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max 4.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 6.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*]}]

# Reset and standby come from the host on ref_clk, and both pass a two-stage synchroniser here.
set_input_delay -clock ref_clk -max 4.0 [get_ports {rst_n standby}]
set_input_delay -clock ref_clk -min 0.5 [get_ports {rst_n standby}]

# The lock window raises PHASE_OK from a flip-flop that samples about 1.9 ns after the REF edge.
set_input_delay -clock ref_clk -max 3.5 [get_ports phase_ok]
set_input_delay -clock ref_clk -min 1.5 [get_ports phase_ok]

# Controls of the analog blocks, which act on the next REF edge after the wiring and their enable buffers
set analog_outputs [get_ports {band[*] div_p[*] icp[*] reg_en div_en cp_en preset psel[*] lock}]
set_output_delay -clock ref_clk -max 5.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs
