current_design backend

# CLOCK
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT GROUPS
set comparator_inputs [get_ports {fine[*] coarse[*]}]
set control_inputs [get_ports {rst_n test_mode strobe}]
set enable_input [get_ports en]
set register_outputs [get_ports {code[*] over under valid scan_out}]
set bias_outputs [get_ports boost]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $comparator_inputs $control_inputs $enable_input]
set_load 0.01 [concat $register_outputs $bias_outputs]

# COMPARATOR INPUTS
# The latches decide after the falling edge, so nothing changes before mid-period.
# The maximum adds the comparator clock delay, the slowest decision and the wire.
set_input_delay -clock clk -max [expr {0.5 * $period + 2.0}] $comparator_inputs
set_input_delay -clock clk -min [expr {0.5 * $period}] $comparator_inputs

# MICROCONTROLLER PORTS
set_input_delay -clock clk -max 3.0 $control_inputs
set_input_delay -clock clk -min 0.5 $control_inputs
set_output_delay -clock clk -max 3.0 $register_outputs
set_output_delay -clock clk -min 0.5 $register_outputs

# POWER-DOWN
# EN comes straight from a pin with no clock relation. It clears the synchronizer
# flops asynchronously, and its rise reaches every other flop only through them, so
# its paths are false. The flops released by the synchronizer keep their recovery and
# removal checks. BOOST switches the bias feeds, which settle over several cycles.
set_false_path -from $enable_input
set_false_path -to $bias_outputs
