# ---------------------------------------------------------------- column_logic.sdc
# Column logic constraints for the stock flow

current_design column_logic

# ---------------------------------------------------------------- clock
# The 8 MHz stretch clock is the fastest that the column runs. The logic
# launches on both edges, so its tightest paths have half of this period.

set clk_period 125.0

create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# ---------------------------------------------------------------- derate

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- inputs
# clk and q arrive through sky130_fd_sc_hd__buf_1 cells, and the row
# controls from the periphery are taken to drive as weakly. They change
# after the rising edge that launches them.

set row_inputs [get_ports {rst_n start len[0] len[1] slow_cds}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]

set_input_delay -max 25.0 -clock clk $row_inputs
set_input_delay -min 1.0 -clock clk $row_inputs

# The comparator strobes after the rising edge and its SR latch holds the
# decision through p2. The logic reads it on the falling edge, so the budget
# is taken from the rising edge.
set_input_delay -max 40.0 -clock clk [get_ports q]
set_input_delay -min 5.0 -clock clk [get_ports q]

# ---------------------------------------------------------------- outputs
# The controls drive sky130_fd_sc_hd__buf_2 and inv_2 switch drivers, and
# the result leaves for the periphery over a short wire, about 10 fF each.

set_load 0.010 [all_outputs]

set_output_delay -max 25.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
