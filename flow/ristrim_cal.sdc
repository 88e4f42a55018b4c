# ristrim_cal: 200 MHz on CLK; ports against the CLK pin, which also clocks the analog top
current_design ristrim_cal

# clock: 200 MHz (specification)
create_clock -name CLK -period 5.0 [get_ports CLK]
# propagated once the tree is built (POST_CTS_TCL sets clock_tree_built)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late, cells and nets (specification, The check)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: the benches' kit clock buffer on CLK (architecture, Benches); kit buffers elsewhere
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N EN OUT_I}]

# loads: a kit gate input and 10 fF of wire (architecture, Benches)
set_load 0.012 [all_outputs]

# OUT_I: valid within 1.5 ns of the rising edge (architecture, Timing inside a cycle);
# never before the edge that makes it
set_input_delay -clock CLK -max 1.5 [get_ports OUT_I]
set_input_delay -clock CLK -min 0.0 [get_ports OUT_I]

# TRIM: 1.5 ns before the edge, or the vote after a code change errs
# (trimlate bench, slow_cold, 31 to 32: 0.08 mV at 1.57 ns, 0.93 mV at 1.07 ns)
set_output_delay -clock CLK -max 1.5 [get_ports {TRIM[*]}]
# CAL: 1.5 ns of input settling before the first decision on the signal
# (front end bench, slow_cold: 0.045 mV after 1.71 ns, tau 0.355 ns; row 0.1 mV)
set_output_delay -clock CLK -max 1.5 [get_ports CAL]
# TRIM, CAL: two-period paths; the logic drops the decision taken within a period of a change
set_multicycle_path -setup 2 -to [get_ports {TRIM[*] CAL}]
set_multicycle_path -hold 1 -to [get_ports {TRIM[*] CAL}]
# CMP_EN: at the clock driver's gate one gate delay before CLK rises
# (architecture, Budgets: clock driver 0.1 ns)
set_output_delay -clock CLK -max 0.1 [get_ports CMP_EN]
# SR_RST: released by the rising edge whose decision sets the latch (ungated clock)
set_output_delay -clock CLK -max 0.0 [get_ports SR_RST]
# DONE: a flag that rises once; the converter takes it through its own synchroniser, so it
# must settle within two periods (kit flip-flop setup at ss, about 0.5 ns)
set_output_delay -clock CLK -max 0.5 [get_ports DONE]
set_multicycle_path -setup 2 -to [get_ports DONE]
set_multicycle_path -hold 1 -to [get_ports DONE]
# every output changes after a falling edge; nothing outside holds past a rising one
set_output_delay -clock CLK -min 0.0 [all_outputs]

# RST_N, EN: asynchronous, each into a two-flop synchroniser; bounded to one period
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {RST_N EN}]
set_false_path -hold -from [get_ports {RST_N EN}]
