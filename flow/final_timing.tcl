# Final timing at one corner

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set ::sta_recovery_removal_checks_enabled 1

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Follow rst through buffers and inverters to the pins it drives
proc reset_loads {port} {
  set net [[[ord::get_db_block] findBTerm $port] getNet]
  set nets [list [$net getName]]
  set loads {}
  while {[llength $nets]} {
    set name [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach pin [get_pins -of_objects [get_nets $name] -filter "direction == input"] {
      set cell [get_cells -of_objects $pin]
      set master [get_property $cell ref_name]
      if {[regexp {^sg13g2_(buf|inv|dlygate)} $master]} {
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
          lappend nets [get_full_name [get_nets -of_objects $output]]
        }
      } elseif {![regexp {antenna} $master]} {
        lappend loads [get_full_name $pin]
      }
    }
  }
  return $loads
}

# The derate comes from the session's own constraints, as OpenSTA writes them
set constraints $::env(TIMING_REPORT).sdc
write_sdc -no_timestamp $constraints
set stream [open $constraints]
set derates [lsearch -all -inline [split [read $stream] "\n"] set_timing_derate*]
close $stream
file delete $constraints

# summary, worst paths, lane outputs, reset fanout and violators
set report $::env(TIMING_REPORT)
sta::redirect_file_begin $report
puts "corner $::env(CORNER_NAME)"
puts "liberty [file tail $::env(CORNER_LIBERTY)]"
puts [join $derates "\n"]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "section paths max"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
puts "section paths min"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
puts "section lane max"
report_checks -path_delay max -to [get_ports {lane[*]}] -group_path_count 3 -digits 4
puts "section lane min"
report_checks -path_delay min -to [get_ports {lane[*]}] -group_path_count 3 -digits 4
puts "section reset loads"
foreach pin [reset_loads rst] {
  puts "rst drives $pin"
}
puts "section violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "section end"
sta::redirect_file_end
