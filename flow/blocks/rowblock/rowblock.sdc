# rowblock constraints for OpenSTA (flow/scripts/sta_block.tcl): one clock, FIRA_PERIOD ns (10 if unset)
set p [expr {[info exists ::env(FIRA_PERIOD)] ? $::env(FIRA_PERIOD) : 10.0}]
create_clock -name clk -period $p [get_ports clk]
set_input_delay  [expr {0.2 * $p}] -clock clk [get_ports {en se rst_n d[*]}]
set_output_delay [expr {0.2 * $p}] -clock clk [get_ports {q[*]}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
