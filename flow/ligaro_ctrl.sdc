# Ligaro controller constraints, 160 MHz

set period 6.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The analog macro takes each output on an sg13g2_buf_2 input, about 5 fF with as much again in wire.
set_load 0.010 [all_outputs]

set step_outputs [get_ports {sample cal_reset comp_en dac_p[*] dac_n[*]}]
set code_outputs [get_ports {data[*] valid cal_done}]

# Outputs to the analog macro have 1.0 ns from either clock edge at the clk port, clock tree
# included. They are launched on both edges (sample on both), so the bound is a path delay from
# the clock rather than an output delay, which would also time each edge against the other.
set_max_delay 1.0 -from [get_clocks clk] -to $step_outputs
set_min_delay 0.0 -from [get_clocks clk] -to $step_outputs

# code and valid are read on the next rising edge by the chip's own logic
set_output_delay -clock clk -max [expr {$period / 2}] $code_outputs
set_output_delay -clock clk -min 0.0 $code_outputs

# The decision is ready 1.2 ns after the rising edge and held by the latch through the low phase.
set_input_delay -clock clk -max 1.2 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]

# rst_n is released asynchronously into its synchroniser and cal_skip is static while the
# controller runs. Each keeps a one-period bound and has no hold check.
set async_inputs [get_ports {rst_n cal_skip}]
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The code is added up from the decisions copied at the end of cycle 15 and the weights, which
# hold still while converting, and is loaded at the end of cycle 3: four cycles.
set code_sources [get_cells {decisions* msb_weight* lsb_weight*}]
set code_registers [get_cells {data*}]
set_multicycle_path -setup 4 -from $code_sources -to $code_registers
set_multicycle_path -hold 3 -from $code_sources -to $code_registers

# The sums below each measured weight are taken every cycle into below_held and lsb_held, but are
# used only when the next weight is written, at least one shot of ten cycles after the last write
# of any weight they add. The sum of all weights is loaded into total_held in the second cycle
# after the last measured weight is written (rtl/ligaro_ctrl.sv, the sums taken ahead and the
# scaling). The weights therefore have two cycles to each of them.
set weight_registers [get_cells {msb_weight* lsb_weight*}]
set sum_registers [get_cells {below_held* lsb_held* total_held*}]
set_multicycle_path -setup 2 -from $weight_registers -to $sum_registers
set_multicycle_path -hold 1 -from $weight_registers -to $sum_registers
