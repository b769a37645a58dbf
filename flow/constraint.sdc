# sar_cal constraints for the OpenROAD flow
source /opt/signoff/sdc.tcl

# clock
# The bench clock is 200 kHz (5 us), but we close at 20 ns so that the logic keeps a wide
# margin and the port budgets stay in nanoseconds, as a real pin would need.
set clk_name clk
set clk_period 20
set io_pct 0.25

create_clock -name $clk_name -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks $clk_name]
set_clock_uncertainty -hold 0.05 [get_clocks $clk_name]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# electrical
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival $clk_name]
set_input_delay {*}$outside -max [expr {$clk_period * $io_pct}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_pct}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
