current_design cal_fsm

# CLOCK
set period 25.0
create_clock -name clk -period $period [get_ports clk]

# PORTS
# RISE is latched at the end of the compare phase, half a period after the edge.
# Reset release is taken as synchronous to CLK with the same budget.
set_input_delay [expr {$period / 2}] -clock clk [get_ports {rise rst_n}]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
