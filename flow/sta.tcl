# ------------------------------------------------------------------------------
# sta.tcl  Worst slack of the routed trim logic at one corner
# ------------------------------------------------------------------------------
# One corner a session, so that no latency of the other corner leaks in.
set results $::env(FLOW_RESULTS)
read_db     $results/6_final.odb
read_liberty $::env(FLOW_LIB)

set ::clock_tree_built 1
read_sdc    $::env(FLOW_SDC)
read_spef   $results/6_final.spef

# ---- constraint check
# Any unclocked register, unconstrained endpoint or loop stops the run.
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  puts "error: check_setup is not clean"
  exit 1
}

# ---- slack
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
