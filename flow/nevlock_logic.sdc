# ---------------------------------------------------------------------------
# nevlock_logic.sdc: clocks, crossings and ports of the logic
# ---------------------------------------------------------------------------
current_design nevlock_logic

# ---------------------------------------------------------------- clocks
# clk_logic is the inverted 50 MHz reference. The period stays a literal,
# since the flow reads the first -period it finds for synthesis.
create_clock -name clk_logic -period 20.0 [get_ports clk_logic]

# The ring's highest frequency over 8, plus 10% (932.6 MHz at
# fast_1p26V_m40C and -40 C, band 7 and code 255). Band search visits the
# top band, so the feedback counter must keep up there.
create_clock -name div_main -period 7.8 [get_ports div_main]

set_clock_uncertainty -setup 0.30 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition  0.15 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- crossings
# Gray counts, both ways. Every bit's path is held under one div_main period,
# so a capture sees one bit in flight at most; hold has no meaning across
# unrelated clocks.
set feedback_capture  [get_cells {count_synchronizer.capture*}]
set reference_capture [get_cells {watchdog.capture*}]
set_max_delay 7.8 -ignore_clock_latency -from [get_clocks div_main]  -to $feedback_capture
set_max_delay 7.8 -ignore_clock_latency -from [get_clocks clk_logic] -to $reference_capture
set_false_path -hold -to $feedback_capture
set_false_path -hold -to $reference_capture

# Levels into two-flop synchronizers: the sampler's decision, the window, the
# duty detector's decision and the watchdog's handshake. Each level holds for
# several cycles of the clock that reads it.
set_false_path -from [get_ports late]
set_false_path -from [get_ports in_window]
set_false_path -from [get_ports slow]
set_false_path -to   [get_cells {watchdog.acknowledge_synchronizer.capture*}]

# The watchdog's flag drops lock at once while clk_logic is stopped, so it
# reaches the lock and status outputs unsynchronised. Those are read through
# the customer's own synchronizer; the sequencer takes the flag through one.
set watchdog_flag [get_cells {watchdog.lost*}]
set flag_readers  [get_cells {lost_synchronizer.capture*}]
set_false_path -from $watchdog_flag -to $flag_readers
set_false_path -from $watchdog_flag -to [get_ports {lock reg_rdata*}]

# rst_n asserts at once and is released through a synchronizer in each domain.
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------- register port
# The port is driven and read in the reference domain, so it is timed from and
# to the reference's rising edge, which is the falling edge of clk_logic.
set register_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay  4.0 -clock clk_logic -clock_fall $register_inputs
set_output_delay 4.0 -clock clk_logic -clock_fall [get_ports {reg_rdata*}]

# ---------------------------------------------------------------- analog lines
# The DAC, band, divider, pump and corrector lines are static levels to the
# analog blocks, which settle within the cycle after clk_logic rises.
set analog_lines [get_ports {code* sub* band* ndiv* acq lock cal_fail duty* duty_swap}]
set_output_delay 5.0 -clock clk_logic $analog_lines

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
