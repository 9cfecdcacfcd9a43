# times in ps, loads in ff
set period 1818
if {[info exists ::env(CLK4_PERIOD_PS)]} {
  set period $::env(CLK4_PERIOD_PS)
}

create_clock -name clk4 -period $period [get_ports clk]
set_clock_uncertainty 10 [get_clocks clk4]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# word and late leave the divider's retiming flops on the falling edge of clk4
set analog_inputs [get_ports {word[*] late}]
set_input_delay -clock clk4 -clock_fall -max 120 $analog_inputs
set_input_delay -clock clk4 -clock_fall -min 20 $analog_inputs

# missing comes from the edge monitor's latch and is synchronised inside
set_false_path -from [get_ports missing]

# register port and reset release from the host, on the rising edge
set host_inputs [get_ports {addr[*] wdata[*] write rst_n}]
set_input_delay -clock clk4 -max [expr {0.4 * $period}] $host_inputs
set_input_delay -clock clk4 -min 0 $host_inputs

set_output_delay -clock clk4 -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk4 -min 0 [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]
