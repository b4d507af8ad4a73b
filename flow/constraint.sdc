# SAR logic constraints

current_design sar_logic

# Clock
# Every register acts on the falling edge. The kit has rising-edge flops only,
# so synthesis puts an inverter ahead of them and the timer launches and
# captures on the fall of clk.
# The flow reads clk_period by name for synthesis.
set clk_period 7.692
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# Propagate the clock once the tree is built
# The flow sources this file again after clock tree synthesis with
# ::clock_tree_built set to 1.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set decision_inputs [get_ports {comp_p comp_n}]
set reset_input [get_ports rst_n]
set switch_outputs [get_ports {dac_down[*] dac_up[*] sample}]
set code_outputs [get_ports {code[*] valid}]

# Drive and load
# The switch outputs see a pre-driver input and an 8 fF wire, the code outputs
# the user's logic.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.012 $switch_outputs
set_load 0.010 $code_outputs

# Comparator decisions
# The comparator evaluates while clk is high and its NOR latch moves at most
# 3.0 ns after the rising edge. The latch cannot move earlier than 0.1 ns after
# that edge, because the StrongARM needs its own regeneration time first, so
# 0.1 ns is a floor for the hold check at the fast corner.
set_input_delay -clock clk -max 3.0 $decision_inputs
set_input_delay -clock clk -min 0.1 $decision_inputs

# Reset
# Benches release rst_n on a rising edge of clk, and the two-flop synchroniser
# sees it at the next falling edge. Recovery and removal of the synchroniser
# and of the registers behind it are timed against these delays.
set_input_delay -clock clk -max 1.0 $reset_input
set_input_delay -clock clk -min 0.0 $reset_input

# Switch outputs
# The path from the falling edge at the clk port to each DAC switch and
# sample output is bounded at 1.0 ns. The output delay is counted from the
# next falling edge, so the required time is the fall plus 1.0 ns.
set switch_budget 1.0
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $switch_budget}] $switch_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $switch_outputs

# Code outputs
# The user's logic reads code and valid on the rising edge that follows the
# falling edge which loads them. A 2.0 ns bound leaves it 1.8 ns of the half
# period for its own wire and setup.
set code_budget 2.0
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $code_budget}] $code_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $code_outputs
