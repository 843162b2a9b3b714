# ------------------------------------------------------------------------------
# tetrarange_ctrl.sdc  clock, port budgets and derates
# ------------------------------------------------------------------------------

current_design tetrarange_ctrl

set clk_period 250.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive, load and limits
# ------------------------------------------------------------------------------

set async_inputs [get_ports {rst_n auto_range cv_mode range_strap[*]}]
set data_inputs  [get_ports decision]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n, auto_range, cv_mode and range_strap enter through two-flop
# synchronisers, so they keep a 25 ns bound from the port and no hold or
# removal check.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 25.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------

# The strobe rises on the falling clock edge and decision is sampled on the
# next rising one. 40 ns is the budget for the strobe output, the comparator's
# level shifter, latch and output stage. The comparator's set-reset pair holds
# decision between strobes, so it never moves before the strobe rises.
set_input_delay -max 40.0 -clock clk -clock_fall $data_inputs
set_input_delay -min 0.0  -clock clk -clock_fall $data_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Every output settles within 4 ns of the edge that launches it, strobe from
# either edge. f2 then lags f1_n by less than the 5 ns by which F1's driver
# holds back its closing edge.
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay 4.0 -to [all_outputs]
