# Routed sequencer at one corner
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SDC)

# Unclocked or unconstrained ends
check_setup -verbose

# Worst ends of each group
report_checks -path_delay min_max -group_path_count 3 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Setup slack with borrowing latches judged downstream
# The table enable latch opens on the falling edge that also launches load_en,
# so it always borrows and OpenSTA gives its D pin a slack of exactly zero.
# The borrowed time goes on to the clock gate's data check, which is counted,
# so a latch end is skipped only at zero slack.
set setup_slack ""
foreach end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  set slack [get_property $end slack]
  if {[$end is_latch_check] && $slack == 0} {
    puts "borrowing latch end [get_full_name [get_property $end endpoint]]"
    continue
  }
  if {$setup_slack eq "" || $slack < $setup_slack} {
    set setup_slack $slack
  }
}
if {$setup_slack eq ""} {
  error "no setup path ends"
}
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
