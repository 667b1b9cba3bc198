current_design kokmod_logic

set therm_ports [get_ports {therm[*]}]
set select_ports [get_ports {up[*] dn[*]}]
set code_ports [get_ports {code_a[*] code_b[*]}]

# CLOCK
create_clock -name clk -period 100.0 -waveform {0.0 50.0} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS, LOADS AND DERATE
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERMOMETER DECISIONS
# Each decision changes 0.5 to 3 ns after its phase ends, and clk rises 10 to 40 ns after p1 rises.
# The p1 decision therefore lands 5.5 to 38 ns after a clk rise and the p2 decision as long after
# a clk fall. The latest arrival is taken with clk at the start of its window, the earliest with
# clk at the end of it.
set_input_delay -clock clk -max 38.0 $therm_ports
set_input_delay -clock clk -min 5.5 $therm_ports
set_input_delay -clock clk -clock_fall -max 38.0 -add_delay $therm_ports
set_input_delay -clock clk -clock_fall -min 5.5 -add_delay $therm_ports

# ENCODER IN THE LOOP
# The selects must settle within what is left of 3 ns after a decision, so the encoder gets 1 ns.
# A path delay from a port would count the port's input delay, so this budget is launched by a
# virtual clock of its own. Its paths into the registers are cut, because clk times those.
create_clock -name decision -period 100.0
set_input_delay -clock decision 0.0 -add_delay $therm_ports
set_max_delay 1.0 -from [get_clocks decision] -to $select_ports
set_min_delay 0.0 -from [get_clocks decision] -to $select_ports
set_false_path -from [get_clocks decision] -to [get_clocks clk]

# RESET
# rst is released about 77.5 ns after a clk rise. It is given against the clk fall before that,
# so recovery and removal are checked against the nearest edges of both registers.
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports rst]
set_input_delay -clock clk -clock_fall -min 25.0 [get_ports rst]

# OUTPUT CODE
set_output_delay -clock clk -max 10.0 $code_ports
set_output_delay -clock clk -min 0.0 $code_ports
