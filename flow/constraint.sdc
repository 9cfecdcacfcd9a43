# times in ps, loads in ff
set period 1818
if {[info exists ::env(CLK4_PERIOD_PS)]} {
  set period $::env(CLK4_PERIOD_PS)
}
# one reference period at the 2.4 GHz top of the range
set reference_period 417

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

# analog outputs used within one reference period: the arbiter's step select, and the pump code that is
# loaded on the edge that raises start, since the pump acts on the first comparison after ready
set fast_outputs [get_ports {wsel[*] icode[*] start}]
set_output_delay -clock clk4 -max [expr {$period - $reference_period}] $fast_outputs
set_output_delay -clock clk4 -min 0 $fast_outputs

# band and the monitor's clear within one logic cycle; the band votes wait four more
set slow_outputs [get_ports {band[*] clear_missing}]
set_output_delay -clock clk4 -max 0 $slow_outputs
set_output_delay -clock clk4 -min 0 $slow_outputs

set host_outputs [get_ports {rdata[*] lock lost calib_fail}]
set_output_delay -clock clk4 -max [expr {0.3 * $period}] $host_outputs
set_output_delay -clock clk4 -min 0 $host_outputs

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]

# gate fins from the netlists at 0.0631 ff a fin plus 0.15 ff of wire; the fin figure is the largest corner's
# (nmos_slvt at ff_cold), so the slow libraries see 45% more than the slow silicon gives
set_load 24.38 [get_ports {band[0]}]    ;# 384 fins, band switches of the eleven delay cells, half cell and arbiter
set_load 48.61 [get_ports {band[1]}]    ;# 768 fins, as band[0]
set_load 97.07 [get_ports {band[2]}]    ;# 1536 fins, as band[0]
set_load 0.84 [get_ports {icode[0]}]    ;# 11 fins, pump code inverter, park, enable and dump switches
set_load 1.35 [get_ports {icode[1]}]    ;# 19 fins, as icode[0]
set_load 2.36 [get_ports {icode[2]}]    ;# 35 fins, as icode[0]
set_load 4.38 [get_ports {icode[3]}]    ;# 67 fins, as icode[0]
set_load 6.21 [get_ports {wsel[*]}]     ;# 96 fins, arbiter step select
set_load 0.91 [get_ports start]         ;# 12 fins, detector's start flop
set_load 0.28 [get_ports clear_missing] ;# 2 fins, edge monitor's clear inverter
set_load 2 $host_outputs
