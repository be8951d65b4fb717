current_design eisel_ctrl

# VIRTUAL CLOCK
# The trim and select pins are written by the tester and held long before
# any RF measurement, so 10 ns only bounds the decode delay. The clock is
# virtual because the block has no clock pin.
set period 10.0
create_clock -name vclk -period $period

# BOUNDARY
# The 2 ns budgets bound the latest edges only. The earliest are given as 0,
# because OpenSTA checks no hold at a port that has a max delay alone, and a
# 2 ns min delay on both sides would add 4 ns to every hold slack.
set_input_delay -max [expr {0.2 * $period}] -clock vclk [all_inputs]
set_input_delay -min 0 -clock vclk [all_inputs]
set_output_delay -max [expr {0.2 * $period}] -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# About one W 25 um switch gate in the feedback bank with its wire.
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
