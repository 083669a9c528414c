# ------------------------------------------------------------------------
# constraint.sdc    timing constraints of the calibration FSM
# ------------------------------------------------------------------------
# Read by the ORFS flow and by flow/report.tcl. Times in ns, loads in pF.

current_design rimreg_fsm

# ---- clock ----
# 10 MHz from the regulator's clk pin.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---- 5 % derate, early and late, on cells and nets ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads ----
# In the benches en, rst_n and cal_skip come from kit buf_2 cells and clk
# from about a buf_2's output resistance (bench/env.sp); dec, from the
# translator's output stage, is taken as a buf_2 too.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# trim, cal, eq, half and soft_start drive the input inverter of a level
# shifter, 1.26 um2 of 5 V gate (netlist/rimreg_shifter.sp), and eq, cal
# and half the translator too; code and ready drive kit buf_1 cells
# (netlist/rimreg.sp). 20 fF is the budget for one output with its wire.
set_load 0.02 [all_outputs]

# ---- synchronous ports ----
# cal_skip is timed against clk, with its hold check, because the state
# machine samples it on the clock edge that leaves idle. A fifth of the
# period is left outside the block on each side.
set_input_delay  -clock clk -max 20 [get_ports cal_skip]
set_input_delay  -clock clk -min 0  [get_ports cal_skip]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0  [all_outputs]

# ---- asynchronous inputs ----
# en, rst_n and dec change with no relation to clk. en and rst_n reach the
# registers' asynchronous clears and presets; dec is sampled by the state
# machine and the trim register. Their paths keep a bound, a tenth of the
# period from the port to any register, with the clock tree's latency
# left out; a hold or removal check against clk means nothing for them.
set async_inputs [get_ports {en rst_n dec}]
set_input_delay -clock clk 0 $async_inputs
# Bound on the asynchronous inputs' paths in place of the period.
set_max_delay 10 -ignore_clock_latency -from $async_inputs
# No hold or removal check on the asynchronous inputs.
set_false_path -hold -from $async_inputs
