current_design march_cm

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# MACRO PORTS
# The macro latches A, D, EN, WE and TM as CLK rises. The budgets are the datasheet's 3 ns of
# setup and 0.6 ns of hold, which every bench applies (the least measured are -0.22 and 0.34 ns
# at ss). The controller launches these on the falling edge.
set to_macro [get_ports {mem_en mem_we mem_tm mem_a[*] mem_d[*]}]
set_output_delay -clock clk -max 3.0 $to_macro
set_output_delay -clock clk -min -0.6 $to_macro

# Q is valid within the datasheet's 6 ns of CLK rising (3.12 ns at ss and 1.66 ns at ff for the
# slowest bit). Its earliest move is held to at least 1 ns by the row q_first_move_ff_cold of the
# macro's sign-off (any bit 10% of VDD from its old level, ff, 1.98 V, 0 C).
set from_macro [get_ports {mem_q[*]}]
set_input_delay -clock clk -max 6.0 $from_macro
set_input_delay -clock clk -min 1.0 $from_macro

# TESTER PORTS
# A fifth of the period for the tester. rst_n is timed like the other inputs, which is stricter
# than the controller's reset synchroniser needs.
set from_tester [get_ports {rst_n start test_mode checkerboard}]
set_input_delay -clock clk -max 4.0 $from_tester
set_input_delay -clock clk -min 1.0 $from_tester

set to_tester [get_ports {busy done fail fail_addr[*] fail_bit[*]}]
set_output_delay -clock clk -max 4.0 $to_tester
set_output_delay -clock clk -min 0.0 $to_tester

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
