current_design sequencer

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set inputs [get_ports {rst_n sleep}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay -clock clk -max 1.5 $inputs
set_input_delay -clock clk -min 1.5 $inputs

# The switch, isolation and decoder controls must settle while clk is high,
# before the wordlines fire at the fall, so half the period lies outside.
set_output_delay -clock clk -max [expr {$clk_period / 2}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
