# =============================================================================
# torcol_sar.sdc            Sequencer clock, derates and port budgets
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# Registers run on both edges, so paths from one edge to the other are
# timed as half-period paths. No exception relaxes them.

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------

set switch_outputs [get_ports {az clamp hold ph1 ph2 latch testsel pixrst bits[*]}]
set result_outputs [get_ports {code[*] valid}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
# TEST and PWR_ON leave a rising-edge register in the chip's periphery and
# cross the column row on a repeated wire, so they arrive 0.5 to 5 ns after
# the rising edge. PWR_ON clears every register asynchronously, and its
# release is held to recovery and removal at both edges.

set_input_delay -clock clk -max 5.0 [get_ports {test pwr_on}]
set_input_delay -clock clk -min 0.5 [get_ports {test pwr_on}]

# COMP comes from the comparator's output latch, which LATCH fires after the
# falling edge. The LATCH output budget below (2 ns), the decision (5 ns at
# slow) and the output latch put it at most 7.5 ns after that edge. The
# latch holds the last decision until at least 1 ns after it.

set_input_delay -clock clk -clock_fall -max 7.5 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports comp]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# The switch drivers and the DAC's 8 ns settling take 8 ns of each half
# period, so every switch output must settle within 2 ns of the edge that
# launched it. CODE and VALID cross the column row to a rising-edge
# register in the periphery, the reverse of TEST.

set_output_delay -clock clk -max 8.0 $switch_outputs
set_output_delay -clock clk -min 0.0 -add_delay $switch_outputs
set_output_delay -clock clk -clock_fall -max 8.0 -add_delay $switch_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $switch_outputs

set_output_delay -clock clk -max 5.0 $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs
