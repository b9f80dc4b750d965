# Modulator logic constraints

current_design ratio_logic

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

# Time the configuration pins as if a clk20 register drove them
# range_in, auto_range, dwell and rate are quasi-static: the host writes them from its own
# configuration register and changes them seldom. They stay timed, with half a tick for that
# register's clock-to-out and wire, so a host on clk20 meets them as they are. A host on another
# clock must change them only with rst_n low.
set config_pins [get_ports {range_in auto_range dwell[*] rate}]
set_input_delay -clock clk20 -max 25.0 $config_pins
set_input_delay -clock clk20 -min 0.0 $config_pins

# Leave the analog blocks half a tick
# range_out switches innet's range through the output bridge, as fb does.
set analog_pins [get_ports {clk_cmp fb fb_n chop rst_int bs bs_strobe range_out}]
set_output_delay -clock clk20 -max 25.0 $analog_pins
set_output_delay -clock clk20 -min 0.0 $analog_pins

# Leave the host's word register half a tick
# The host takes word, word_range and word_ok at the clk20 edge that ends word_valid's tick.
set word_pins [get_ports {word[*] word_valid word_range word_ok}]
set_output_delay -clock clk20 -max 25.0 $word_pins
set_output_delay -clock clk20 -min 0.0 $word_pins
