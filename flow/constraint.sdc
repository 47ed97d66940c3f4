# ==============================================================================
# constraint.sdc  Timing constraints of the test-mode counter
# ==============================================================================

current_design qvco_counter

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# div_clk is timed at 5 ns, above the fastest ckdiv (about 190 MHz). restarted
# clocks only the restart flag, and its 50 ns is the restart time-out.
create_clock -name ref_clk   -period 100.0 [get_ports ref_clk]
create_clock -name div_clk   -period 5.0   [get_ports div_clk]
create_clock -name restarted -period 50.0  [get_ports restarted]

set_clock_groups -asynchronous \
  -group [get_clocks ref_clk] \
  -group [get_clocks div_clk] \
  -group [get_clocks restarted]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Tester pins, on ref_clk
# ------------------------------------------------------------------------------

set tester_inputs [get_ports {start tune_max thr_min[*] thr_max[*]}]

set_input_delay  20.0 -clock ref_clk $tester_inputs
set_output_delay 20.0 -clock ref_clk [all_outputs]

# rst_n is asserted asynchronously. The reference side releases it through a
# synchroniser; the div_clk side takes it while window is low and its flops
# hold zero, so no release there can change a flop.
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
