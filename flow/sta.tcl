# sequencer timing at one corner

# inputs
foreach name {WATTSI_ODB WATTSI_SPEF WATTSI_SDC WATTSI_LIB WATTSI_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta: $name is not set" }
}
foreach name {WATTSI_ODB WATTSI_SPEF WATTSI_SDC WATTSI_LIB} {
  if {![file readable $::env($name)]} { error "sta: cannot read $::env($name)" }
}

# load
read_db $::env(WATTSI_ODB)
read_liberty $::env(WATTSI_LIB)
read_sdc $::env(WATTSI_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WATTSI_SPEF)

# worst path of one kind as a dict: slack, startpoint, endpoint, data delay
# (the endpoint's arrival less the startpoint's). Each search frees the path
# ends of the one before, so everything is read at once.
proc path_figures {ends} {
  if {[llength $ends] == 0} { error "sta: no path found" }
  set path_end [lindex $ends 0]
  set points [get_property $path_end points]
  set first [get_property [lindex $points 0] arrival]
  set last [get_property [lindex $points end] arrival]
  return [dict create \
    slack [get_property $path_end slack] \
    from [get_full_name [get_property $path_end startpoint]] \
    to [get_full_name [get_property $path_end endpoint]] \
    delay [expr {$last - $first}]]
}

proc worst_path {delay} {
  return [path_figures [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]]
}

proc pin_or_port {name} {
  set pin [get_pins -quiet $name]
  if {[llength $pin] == 0} { set pin [get_ports $name] }
  return $pin
}

proc same_path {path delay} {
  set from [pin_or_port [dict get $path from]]
  set to [pin_or_port [dict get $path to]]
  return [path_figures [find_timing_paths -path_delay $delay -from $from -to $to]]
}

# slacks with the SDC's derate
set setup [worst_path max]
set hold [worst_path min]
puts "corner = $::env(WATTSI_CORNER)"
puts "setup_slack_ns = [format %.4f [dict get $setup slack]]"
puts "setup_path = [dict get $setup from] to [dict get $setup to]"
puts "hold_slack_ns = [format %.4f [dict get $hold slack]]"
puts "hold_path = [dict get $hold from] to [dict get $hold to]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# derate
# Measured, not echoed: the worst paths' data delays are timed again with the
# derate removed.
unset_timing_derate
set late [dict get [same_path $setup max] delay]
set early [dict get [same_path $hold min] delay]
set late_derated [dict get $setup delay]
set early_derated [dict get $hold delay]
puts "late_delay_ns = [format %.5f $late_derated] derated, [format %.5f $late] plain"
puts "early_delay_ns = [format %.5f $early_derated] derated, [format %.5f $early] plain"
puts "late_derate_pct = [format %.3f [expr {100.0 * ($late_derated / $late - 1.0)}]]"
puts "early_derate_pct = [format %.3f [expr {100.0 * (1.0 - $early_derated / $early)}]]"

# area
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cell_area_um2 = [format %.2f [expr {$area / double($dbu) / $dbu}]]"
set die [[ord::get_db_block] getDieArea]
puts "die_area_um2 = [format %.2f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
