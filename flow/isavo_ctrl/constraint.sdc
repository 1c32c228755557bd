# isavo_ctrl at 10 MHz (the specification's bench clock). Units: ns and pF (sky130_fd_sc_hd).
current_design isavo_ctrl

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# CODE is synchronous to CLK: it may change from the edge itself (min 0) to 20% of the period.
set_input_delay  -max 20.0 -clock clk [get_ports {code[*]}]
set_input_delay  -min  0.0 -clock clk [get_ports {code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {code[*] en rst_n pok}]

# EN, RST_N and POK (the analog core's supply monitor) are asynchronous: each enters a two-flop
# synchroniser (RST_N and POK also clear it at once), so no path from them has a timing relation to CLK.
set_false_path -from [get_ports {en rst_n pok}]

# The 24 outputs drive the level shifters of the analog level (each line one shifter input: an
# inverter and an NMOS gate, a few fF) over a route to the macro's edge: 20 fF, timed with the
# same budget as the inputs.
set_load 0.02 [all_outputs]
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]

# The specification's 5% derate, so that the flow repairs against what sign-off times.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
