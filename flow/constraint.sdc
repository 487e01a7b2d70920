# Loop logic constraints

set period 25.0
set tap_window [expr {$period / 16.0}]

# Clock from the line's clock buffer
create_clock -name clk -period $period [get_ports clk]

# Port drive and load
# The line's clock, taps and detector output are timed at the ports, where the
# line's own buffers give them 0.2 ns edges.
set line_outputs [get_ports {clk tap[*] late}]
set_input_transition 0.2 $line_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n test_force test_code[*]}]
set_load 0.01 [all_outputs]

# Taps
# Tap k rises k/16 of a period after tap 0 at lock, so no tap moves within a
# sixteenth of a period of either sampling edge. The taps are timed against
# that window, not cut, to keep their paths to the samplers short.
set_input_delay -clock clk -max [expr {$period - $tap_window}] [get_ports {tap[*]}]
set_input_delay -clock clk -min $tap_window [get_ports {tap[*]}]

# Phase detector
# late moves a few hundred ps after the rising edge and is captured on the
# falling edge, so its path has half a period with no exception.
set_input_delay -clock clk -max 1.0 [get_ports late]
set_input_delay -clock clk -min 0.1 [get_ports late]

# Asynchronous reset
# rst_n reaches only the synchroniser, whose two flip-flops retime its release.
# The path keeps a bound of half a period, and its removal check is cut.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {$period / 2}]
set_false_path -hold -from [get_ports rst_n]

# Production test inputs
set_input_delay -clock clk [expr {$period / 5}] [get_ports {test_force test_code[*]}]

# IDAC controls and readback
set_output_delay -clock clk [expr {$period / 2}] [all_outputs]

# Corner margin
set_timing_derate -early 0.95
set_timing_derate -late 1.05
