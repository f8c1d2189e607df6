current_design wake_seq

# 100 MHz bench clock
create_clock -name clk -period 10 [get_ports clk]

# The refresh oscillator's period is 1.25 us at its fastest corner; 500 ns leaves margin.
# It is asynchronous to clk: the osc domain takes init only as an asynchronous clear, whose
# release waits for a two-stage synchroniser.
create_clock -name osc -period 500 [get_ports osc]
set_clock_groups -asynchronous -group {clk} -group {osc}

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD and rst_n are asynchronous to both clocks. They are timed as if launched by each, which
# bounds their paths to the registers' set and clear pins and the combinational paths from pd
# to fc, rw and rs.
set inputs [get_ports {pd rst_n}]
set_input_delay 2 -clock clk $inputs
set_input_delay 2 -clock osc -add_delay $inputs
set_output_delay 2 -clock clk [get_ports {fc init}]
set_output_delay 2 -clock osc [get_ports {rw rs}]

# outputs load the bias blocks' gates and the wiring to them
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
