# regbank16 constraints: clk (the bank) and clk2 (the shadow register), unrelated to each other.
# FIRA_PERIOD (ns) from the environment, 10 ns if unset.
set p [expr {[info exists ::env(FIRA_PERIOD)] ? $::env(FIRA_PERIOD) : 10.0}]
create_clock -name clk  -period $p [get_ports clk]
create_clock -name clk2 -period $p [get_ports clk2]
set_clock_groups -asynchronous -group {clk} -group {clk2}
set_input_delay  [expr {0.2 * $p}] -clock clk  [get_ports {we[*] d[*]}]
set_input_delay  [expr {0.2 * $p}] -clock clk2 [get_ports {cap se}]
set_output_delay [expr {0.2 * $p}] -clock clk  [get_ports {q[*]}]
set_output_delay [expr {0.2 * $p}] -clock clk2 [get_ports {sq[*]}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
