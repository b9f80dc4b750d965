# Sequencer constraints

current_design seq

# Clock clk20 at 20 MHz
create_clock -name clk20 -period 50.0 [get_ports clk20]
set_clock_uncertainty -setup 0.2 [get_clocks clk20]
set_clock_uncertainty -hold 0.05 [get_clocks clk20]
set_clock_transition 0.15 [get_clocks clk20]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Give cmp the comparator's decision time
# cmp settles about 25 ns after clk_cmp rises at tick 0 and is taken at tick 1, one period of
# clk20 later, so the budget counts from the tick 0 edge. cmp moves only when the latch decides
# or resets, each some nanoseconds after a clk_cmp edge, so 2 ns is its least delay.
set_input_delay -clock clk20 -max 30.0 [get_ports cmp]
set_input_delay -clock clk20 -min 2.0 [get_ports cmp]

# Bound the asynchronous reset
# rst_n has no clock of its own and reaches only the two-flop synchroniser. Its release is held
# to 10 ns from the pin, without clock latency, and it has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Leave the analog blocks half a tick
set_output_delay -clock clk20 -max 25.0 [all_outputs]
set_output_delay -clock clk20 -min 0.0 [all_outputs]
