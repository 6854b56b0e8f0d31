current_design cal_ctrl

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
# Every input not named here is a control input and every output is a
# switch or readout output, so new ports are constrained as they appear.
set decision_ports [get_ports dec]
set reset_ports [get_ports rst_n]
set control_ports {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni {dec rst_n}} {
    lappend control_ports $port
  }
}

# DRIVERS AND LOADS
# Each output drives a kit buffer and inverter at the analog block (about
# 5 fF) over some 15 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# COMPARATOR DECISION
# The comparator evaluates while CLK is low and holds DEC through the high
# phase, so DEC counts from the falling edge. The 4.0 ns is the logic's
# budget, not the comparator's decision time (cal_ctrl, section Pins, dec).
set_input_delay -clock clk -clock_fall -max 4.0 $decision_ports
set_input_delay -clock clk -clock_fall -min 0.0 $decision_ports

# RESET
# rst_n asserts asynchronously and is released through the two-stage
# synchronizer, so only its arrival at the synchronizer is bounded.
set_input_delay -clock clk 0.0 $reset_ports
set_max_delay -ignore_clock_latency 5.0 -from $reset_ports
set_false_path -hold -from $reset_ports

# CONTROL INPUTS
if {[llength $control_ports]} {
  set_input_delay -clock clk -max 3.0 $control_ports
  set_input_delay -clock clk -min 0.0 $control_ports
}

# OUTPUTS
# CMP_EN gates the comparator clock with CLK low at the top level, so every
# output must settle before the falling edge and must not move until the
# inverted clock has fallen after the rising edge (0.1 ns).
set_output_delay -clock clk -clock_fall -max 1.0 [all_outputs]
set_output_delay -clock clk -min -0.1 [all_outputs] -add_delay
