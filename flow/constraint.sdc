# Sequencer constraints

set period 1000.0
set input_external [expr {0.3 * $period}]
set output_external [expr {0.5 * $period}]

create_clock -name clk -period $period [get_ports clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the ports and load them
# The load stands for a level shifter's input, the gate of its pull-down and the source of
# its common-gate device, with the wire to it. valid is given the same load at the ADC.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Budget the ports against the mean clock arrival
# The inputs come from a register of the controller on the same clock. Half the period
# is left to the level shifters and the analog switches behind them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n tint_sel[*] cap_sel[*]}]
set outputs [get_ports {reset integrate track en[*] valid}]
set_input_delay {*}$outside -max $input_external $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $output_external $outputs
set_output_delay {*}$outside -min 0.0 $outputs
