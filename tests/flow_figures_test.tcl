# Flow figures tests

source [file join [file dirname [info script]] .. flow figures.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set cases [file join [file dirname [info script]] cases]
set folder [test_folder flow_figures]

proc case {name} {
  return [file join $::cases $name]
}

# Figures that flowfig::figures prints, as a dict
proc printed {slow fast violations} {
  set ::captured ""
  rename flowfig::say flowfig::say_original
  proc flowfig::say {name value} { append ::captured "$name $value " }
  set status [catch {flowfig::figures $slow $fast $violations} message]
  rename flowfig::say ""
  rename flowfig::say_original flowfig::say
  if {$status} { error $message }
  return $::captured
}

proc write_case {name text} {
  set path [file join $::folder $name]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

# Each corner's report is read for its own figures, with their signs
check sta_known_values {
  set slow [flowfig::read_sta [case flow_sta_slow.txt] slow]
  equal [dict get $slow setup_slack_ns] 0.9193
  equal [dict get $slow hold_slack_ns] 0.3837
  equal [dict get $slow early_derate_pct] 4.750
  equal [dict get $slow cell_area_um2] 1999.47
  set fast [flowfig::read_sta [case flow_sta_fast.txt] fast]
  equal [dict get $fast setup_slack_ns] -1.4817
}

# A report of the other corner is refused
check sta_swapped_corner_fails {
  fails { flowfig::read_sta [case flow_sta_slow.txt] fast } "*is the slow corner, not fast*"
}

# Missing file, missing figure, repeated figure, not a number
check sta_missing_file_fails {
  fails { flowfig::read_sta [file join $folder none.txt] slow } "*no timing report*"
}
check sta_missing_figure_fails {
  set path [write_case no_hold.txt "corner = slow\nsetup_slack_ns = 1.0\nlate_derate_pct = 5.0\nearly_derate_pct = 5.0\ncell_area_um2 = 10.0\n"]
  fails { flowfig::read_sta $path slow } "*gives no hold_slack_ns*"
}
check sta_repeated_figure_fails {
  set path [write_case twice.txt "corner = slow\nsetup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n"]
  fails { flowfig::read_sta $path slow } "*gives setup_slack_ns twice*"
}
check sta_not_a_number_fails {
  set path [write_case nan.txt "corner = slow\nsetup_slack_ns = nan\n"]
  fails { flowfig::read_sta $path slow } "*'nan' is not a number*"
}
check sta_no_corner_fails {
  set path [write_case no_corner.txt "setup_slack_ns = 1.0\n"]
  fails { flowfig::read_sta $path slow } "*names no corner*"
}

# The router's last count, checked against its report, plus the last antenna check
check route_clean_known {
  equal [flowfig::route_violations [case flow_route_clean.log] [case flow_route_clean.rpt]] 0
}
check route_dirty_known {
  equal [flowfig::route_violations [case flow_route_dirty.log] [case flow_route_dirty.rpt]] 3
}
check route_report_disagrees_fails {
  fails { flowfig::route_violations [case flow_route_dirty.log] [case flow_route_clean.rpt] } \
    "*lists 0 violations, the router counted 2*"
}
check route_unfinished_fails {
  fails { flowfig::route_violations [case flow_route_unfinished.log] [case flow_route_clean.rpt] } \
    "*did not complete*"
}
check route_missing_report_fails {
  fails { flowfig::route_violations [case flow_route_clean.log] [file join $folder none.rpt] } \
    "*no routing output*"
}
check route_no_antenna_check_fails {
  set path [write_case no_antenna.log "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0198\] Complete detail routing.\n"]
  fails { flowfig::route_violations $path [case flow_route_clean.rpt] } "*no antenna check*"
}

# Slacks keep their corner and sign; the derate is the least of four, in either order
check figures_known {
  set slow [flowfig::read_sta [case flow_sta_slow.txt] slow]
  set fast [flowfig::read_sta [case flow_sta_fast.txt] fast]
  set figures [printed $slow $fast 2]
  equal [dict get $figures route_violations] 2
  equal [dict get $figures setup_slack_slow_ns] 0.9193
  equal [dict get $figures setup_slack_fast_ns] -1.4817
  equal [dict get $figures hold_slack_slow_ns] 0.3837
  equal [dict get $figures hold_slack_fast_ns] 0.1015
  equal [dict get $figures derate_pct] 4.75
  equal [dict get $figures area_um2] 1999.5
}
check derate_least_either_order {
  set low [dict create setup_slack_ns 1 hold_slack_ns 1 late_derate_pct 5.5 early_derate_pct 4.2 cell_area_um2 10]
  set high [dict create setup_slack_ns 1 hold_slack_ns 1 late_derate_pct 6.0 early_derate_pct 5.1 cell_area_um2 10]
  equal [dict get [printed $low $high 0] derate_pct] 4.20
  equal [dict get [printed $high $low 0] derate_pct] 4.20
}
check corners_of_two_designs_fail {
  set slow [dict create setup_slack_ns 1 hold_slack_ns 1 late_derate_pct 5 early_derate_pct 5 cell_area_um2 10]
  set fast [dict create setup_slack_ns 1 hold_slack_ns 1 late_derate_pct 5 early_derate_pct 5 cell_area_um2 20]
  fails { printed $slow $fast 0 } "*different designs*"
}
