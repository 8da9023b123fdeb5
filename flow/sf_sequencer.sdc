# Sequencer constraints

set period 2.0
set port_budget [expr {0.2 * $period}]
set inputs [list [get_ports rst_n] [get_ports load] [get_ports sdi] [get_ports run]]

# Clock
create_clock -name clk -period $period [get_ports clk]

# Drive and load the ports
# The largest load is the bit 7 NAND of the gate drivers, about 8 fF of gate, and 10 fF adds its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.010 [all_outputs]

# Count port budgets from the registers' mean clock arrival
# Before the tree this is the clock port itself, so the flow reads this file again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min $port_budget $inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
