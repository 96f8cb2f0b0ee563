# Timing constraints of the gated logic (ptd_digital: ptd_seq and ptd_search), for the stock
# ORFS flow at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners.
#
# CLK is 1 MHz in the product. It is constrained at 500 ns, twice that rate: the margin covers a
# tester clock faster than nominal and a duty cycle down to 25%, since ptd_seq releases its reset
# on a falling edge and the flops it frees are first clocked half a period later (at 1 MHz and 25%
# that is 250 ns, the half period constrained here).
set period 500.0
create_clock -name clk -period $period [get_ports clk]

# 5% derate, early and late, on cell and net delays
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Liberty's fanout limit, on every net
set_max_fanout 8 [current_design]

# Every input but the clock is asynchronous to it: the two resets (released through ptd_seq's
# two-flop synchroniser), SEL (steady from before EN rises until BUSY rises), the comparators'
# hi_n and lo_n (read at the end of a 32-clock hold) and ptd_ret's readback q and v0q (read two
# clocks or more after a write strobe falls), each through a down-shifter. They keep a bound of a
# tenth of the period from pin to register and no hold check.
set async_inputs [get_ports {rst_n por_n sel hi_n lo_n q7 q6 q5 q4 q3 q2 q1 q0 v0q}]
set_input_delay 0.0 -clock clk $async_inputs
# asynchronous inputs: no hold relation to CLK
set_false_path -hold -from $async_inputs
# asynchronous inputs: bounded from pin to register, clock latency aside
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from $async_inputs
# asynchronous inputs straight to a pin (the readback q, v0q shown as N0, V0): the same tenth
# inside the block, on top of the output's own budget below
set_max_delay [expr {0.3 * $period}] -ignore_clock_latency -from $async_inputs -to [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Outputs drive up-shifters into the analog side and ptd_ret (aon, pos, neg, d, we, v0d, v0we)
# and the output clamps to the pins (busy, n0, v0, n1, v1): a fifth of the period is left for them.
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]
