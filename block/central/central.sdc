# ----------------------------------------------------------------------
#  central.sdc             Clock and port budgets of the central block
# ----------------------------------------------------------------------

current_design central

set clk_period 10.0
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  [expr {$clk_period * $io_pct}] -clock clk [get_ports {rst_n en}]
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [get_ports {q[*]}]
set_load 0.01 [all_outputs]
