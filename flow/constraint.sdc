# CLOCK
create_clock -name clk_ref -period 250 [get_ports clk_ref]
set_clock_uncertainty -setup 0.25 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports clk_div] ;# the clock generator's input inverter and its wire
set_max_transition 0.5 [get_ports clk_div] ;# a clean edge into that inverter
set_max_fanout 10 [current_design]

# en is asynchronous to clk_ref and only the synchroniser's first stage resolves its release.
# Its path to the reset pins keeps a bound of half a reference period instead of a false path,
# so a slow reset net still shows, and removal is not timed.
set_input_delay 0 -clock clk_ref [get_ports en]
set_max_delay 125 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The clock generator's phases count from clk_div alone, so the divider's delay shifts both
# phases alike and only has to stay well inside a reference cycle. It is held to 25 ns, a tenth of it.
set_output_delay -max 225 -clock clk_ref [get_ports clk_div]
set_output_delay -min 0 -clock clk_ref [get_ports clk_div]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
