# Flow figures

namespace eval flowfig {}

proc flowfig::fail {message} {
  return -code error -errorcode FLOWFIG "flow figures: $message"
}

# read one corner's timing report (flow/sta.tcl) into a dict
proc flowfig::read_sta {path corner} {
  if {![file readable $path]} { fail "no timing report $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  set wanted {setup_slack_ns hold_slack_ns late_derate_pct early_derate_pct cell_area_um2}
  set found [dict create]
  foreach line [split $text "\n"] {
    if {[regexp {^corner = (\S+)$} $line -> name]} {
      if {[dict exists $found corner]} { fail "$path names its corner twice" }
      dict set found corner $name
      continue
    }
    if {![regexp {^(\w+) = (.*)$} $line -> key value]} continue
    if {$key ni $wanted} continue
    if {[dict exists $found $key]} { fail "$path gives $key twice" }
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf}} {
      fail "$path: $key '$value' is not a number"
    }
    dict set found $key $value
  }
  if {![dict exists $found corner]} { fail "$path names no corner" }
  if {[dict get $found corner] ne $corner} {
    fail "$path is the [dict get $found corner] corner, not $corner"
  }
  foreach key $wanted {
    if {![dict exists $found $key]} { fail "$path gives no $key" }
  }
  return $found
}

# violations left after detailed routing: the router's last count, which its
# report must match, and the antenna check after it
proc flowfig::route_violations {log_path report_path} {
  foreach path [list $log_path $report_path] {
    if {![file readable $path]} { fail "no routing output $path" }
  }
  set channel [open $log_path r]
  set text [read $channel]
  close $channel
  set complete [string first "\[INFO DRT-0198\] Complete detail routing." $text]
  if {$complete < 0} { fail "$log_path: detailed routing did not complete" }
  set routing [string range $text 0 $complete]
  set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $routing]
  if {[llength $counts] == 0} { fail "$log_path: no count of violations" }
  set drc [lindex $counts end]

  set after [string range $text $complete end]
  set antennas [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $after]
  if {[llength $antennas] == 0} { fail "$log_path: no antenna check after routing" }
  set antenna [lindex $antennas end]

  set channel [open $report_path r]
  set reported [regexp -all {violation type:} [read $channel]]
  close $channel
  if {$reported != $drc} {
    fail "$report_path lists $reported violations, the router counted $drc"
  }
  return [expr {$drc + $antenna}]
}

proc flowfig::say {name value} {
  puts "$name = $value"
}

# the bench's figures from the two corners and the router
proc flowfig::figures {slow fast violations} {
  say route_violations $violations
  foreach corner {slow fast} {
    set report [set $corner]
    say setup_slack_${corner}_ns [format %.4f [dict get $report setup_slack_ns]]
    say hold_slack_${corner}_ns [format %.4f [dict get $report hold_slack_ns]]
  }
  set derate Inf
  foreach report [list $slow $fast] {
    foreach key {late_derate_pct early_derate_pct} {
      set derate [expr {min($derate, [dict get $report $key])}]
    }
  }
  say derate_pct [format %.2f $derate]
  set area [dict get $slow cell_area_um2]
  if {abs($area - [dict get $fast cell_area_um2]) > 0.01} {
    fail "the two corners read different designs"
  }
  say area_um2 [format %.1f $area]
}

proc flowfig::main {arguments} {
  if {[llength $arguments] != 4} {
    fail "usage: tclsh flow/figures.tcl SLOW_REPORT FAST_REPORT ROUTE_LOG DRC_REPORT"
  }
  lassign $arguments slow_path fast_path log_path report_path
  set slow [read_sta $slow_path slow]
  set fast [read_sta $fast_path fast]
  set violations [route_violations $log_path $report_path]
  figures $slow $fast $violations
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {flowfig::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
