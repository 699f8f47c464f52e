# Final timing at one corner

# Load the routed design with this corner's Liberty alone
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Stop on a driver without parasitics
# The clock tree's dummy loads have unconnected outputs, which the report lists too, so those alone pass.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set block [ord::get_db_block]
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set iterm [$block findITerm $name]
  if { $iterm eq "NULL" || [$iterm getNet] ne "NULL" } {
    error "$name drives a net without parasitics"
  }
}

# Stop on unconstrained endpoints, missing clocks or loops
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  puts $problems
  error "check_setup found problems"
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3

# Print the worst slacks
set setup [worst_slack -max]
set hold [worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no constrained path, worst slacks $setup and $hold"
}
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
