current_design sram_ctrl

# CLOCK
create_clock -name CLK -period 20.0 [get_ports CLK]
set period [get_property [get_clocks CLK] period]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# PORT BUDGETS
# Every port is timed from the rising edge. SLEEP is sampled and SLP, SLP_N and READY are launched
# on the falling edge, so those paths keep half the period less the 20% budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
