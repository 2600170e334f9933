current_design kengro_ctrl

set clk_period 20.0
set strobe_period 60.0

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name strobe -period $strobe_period [get_ports strobe]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set macro_inputs [get_ports {valid ovf q[*] count[*]}]
set chip_inputs [get_ports {rst_n enable}]
set macro_outputs [get_ports {arm cal_mode cal_start cal_stop clear dac_code[*]}]
set chip_outputs [get_ports {code[*] code_ready code_bubble code_overflow empty_frame cal_code[*] cal_done cal_timeout}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat [get_ports strobe] $macro_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $chip_inputs]
set_load 0.010 $macro_outputs
set_load 0.010 $chip_outputs

# macro outputs against strobe
# The sequencer opens the latches about 0.9 ns before strobe and lets the
# count ripple settle ahead of it, so q, count, ovf and valid are taken as
# settled 0.5 ns before strobe rises. They hold at least 1.0 ns after it.
set_input_delay -clock strobe -max [expr {$strobe_period - 0.5}] $macro_inputs
set_input_delay -clock strobe -min 1.0 $macro_inputs

# reference domain ports
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $chip_inputs
set_input_delay -clock clk -min 0.0 $chip_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs

# Outputs to the macro must reach it within 2 ns of the reference edge, so
# that cal_start and cal_stop stay close to the channel bench's timing.
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] $macro_outputs
set_output_delay -clock clk -min 0.0 $macro_outputs

# strobe to reference crossing
# A search step reads the capture register one period after cal_stop, without
# the synchroniser. Strobe follows cal_stop at the pin by at most the 8 ns dead
# time, and cal_stop leaves within 2 ns, so the capture must reach the step's
# registers within the remaining 10 ns. The toggle synchroniser shares the bound.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks strobe] -to [get_clocks clk]
set_false_path -hold -from [get_clocks strobe] -to [get_clocks clk]

# reference to strobe crossing
# cal_mode into the capture register and rst_n into its resets are steady
# around every strobe that can carry a start: cal_mode changes only before the
# first cal_start and one period after the last cal_stop, before arm rises.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks strobe]
set_false_path -hold -from [get_clocks clk] -to [get_clocks strobe]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
