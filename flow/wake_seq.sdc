current_design wake_seq

# 100 MHz bench clock
create_clock -name clk -period 10 [get_ports clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD and rst_n are asynchronous to clk. They are timed as if launched by it, which bounds
# their paths to the registers' set and clear pins and the combinational path from pd to fc.
set inputs [get_ports {pd rst_n}]
set outputs [get_ports {fc init}]
set_input_delay 2 -clock clk $inputs
set_output_delay 2 -clock clk $outputs

# outputs load the bias blocks' gates and the wiring to them
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 $outputs
