# DESIGN AT ONE CORNER
read_liberty {*}$::env(LIB_FILES)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SPEF)

# CONSTRAINT HOLES
# An unclocked register or an unconstrained endpoint would drop out of the worst
# slack unseen, so either one stops the run. RSTN has no input delay on purpose,
# and check_setup returns 1 when it finds nothing.
if { ![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
         -no_output_delay -loops -generated_clocks] } {
  error "check_setup found constraint holes"
}

# SLACK
set worst {}
foreach check {max min} {
  set slack [worst_slack -$check]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no $check path was timed at $::env(CORNER)"
  }
  report_checks -path_delay $check -format full_clock_expanded -digits 3
  lappend worst $slack
}
puts [format "slack_%s_ns = %.3f" $::env(CORNER) [tcl::mathfunc::min {*}$worst]]
