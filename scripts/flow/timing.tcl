# one corner of the routed sequencer with the flow's parasitics
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every driven net annotated
# The clock tree's dummy loads have no output net, so they are the only drivers left without parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set missing {}
foreach line [split $annotation \n] {
  set name [string trim $line]
  if {$name eq "" || [string match Found* $name]} continue
  set iterm [[ord::get_db_block] findITerm $name]
  if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} {
    lappend missing $name
  }
}
if {[llength $missing]} {
  error "no parasitics on [llength $missing] driven nets: [lrange $missing 0 9]"
}

# nothing unconstrained
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
  error "check_setup: $problems"
}

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"
