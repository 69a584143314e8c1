# =============================================================================
# torcol_sar_timing.tcl     Routed sequencer timed at slow and fast
# =============================================================================

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corners {slow fast}

# -----------------------------------------------------------------------------
# Design and parasitics
# -----------------------------------------------------------------------------

define_corners {*}$corners
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_verilog $results/6_final.v
link_design torcol_sar
read_spef $results/6_final.spef

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# -----------------------------------------------------------------------------
# Constraint coverage
# -----------------------------------------------------------------------------
# A port that the SDC misses leaves its paths untimed, so any warning here
# stops the run.

set coverage $reports/timing_coverage.rpt
check_setup -verbose -no_clock -no_input_delay -no_output_delay -unconstrained_endpoints \
  -multiple_clock -loops -generated_clocks > $coverage
if { [file size $coverage] > 0 } {
  set handle [open $coverage]
  puts -nonewline [read $handle]
  close $handle
  puts "torcol_sar_timing.tcl: the constraints leave paths untimed"
  exit 1
}

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

foreach corner $corners {
  report_checks -path_delay min_max -scenes $corner -group_path_count 3 \
    -fields {slew capacitance fanout} -digits 3 > $reports/timing_$corner.rpt
}
report_check_types -violators -max_slew -max_capacitance -max_fanout \
  > $reports/timing_electrical.rpt
