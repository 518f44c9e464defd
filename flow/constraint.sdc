# Bacrys control logic constraints

current_design bacrys_ctrl

# Clocks
set clk_period 10.0
set ref_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
set_clock_uncertainty 0.15 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# The two domains meet only through two-flop synchronisers
set_clock_groups -asynchronous -group {clk} -group {ref_clk}

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register bus from the system side
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max [expr 0.4 * $clk_period] -clock clk $bus_inputs
set_input_delay -min 0.5 -clock clk $bus_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $bus_inputs

# The reset and the analog flags enter through synchronisers, so no path from them is timed
set async_inputs [get_ports {rst_n lock miss late}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $async_inputs
set_false_path -from $async_inputs

# Outputs to the bus and to the analog blocks
set outputs [all_outputs]
set_output_delay -max [expr 0.4 * $clk_period] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs

# The injection and sampler enables are also gated by the reference domain
set ref_outputs [get_ports {inj_en smp_en}]
set_output_delay -max [expr 0.4 * $ref_period] -clock ref_clk -add_delay $ref_outputs
set_output_delay -min 0.0 -clock ref_clk -add_delay $ref_outputs

# Limit the edges at the pins
set_max_transition 1.0 [current_design]
