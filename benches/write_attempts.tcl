# Write attempts
#
#   tclsh benches/write_attempts.tcl DUMP PROGRAM VDD [BASELINE]
#
# Takes each write of a write bench's run apart: its time from WR+ to WA+, the drive pulses
# (rises of WE at column 0) inside it, and the time from its last drive pulse to WA+. Given
# BASELINE, a run of the same program in which no write retries, it prints each write's time
# there and the retry's cost, the difference. Figures are `name = value`; a missing or
# unreadable input, a write that WA never answers or a retry in BASELINE is an error (exit 1).

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval attempts {}

# For each write, in order: a dict of start, acknowledge, time (ns), pulses and the last
# pulse's rise. A write's pulses are those from its WR rise to its WA rise.
proc attempts::writes {dump vdd count} {
  set times [figures::vector $dump time]
  set half [expr {$vdd / 2}]
  set starts [figures::crossings $times [figures::vector $dump wr] $half rise]
  set acknowledges [figures::crossings $times [figures::vector $dump wa] $half rise]
  set drives [figures::crossings $times [figures::vector $dump we0] $half rise]
  if {[llength $starts] != $count} {
    figures::fail "WR rises [llength $starts] times where the program writes $count times"
  }
  set result {}
  set index 0
  foreach start $starts {
    set acknowledge ""
    foreach t $acknowledges { if {$t > $start} { set acknowledge $t; break } }
    if {$acknowledge eq ""} { figures::fail "write $index: WA never rises after WR" }
    set pulses [lmap t $drives { if {$t > $start && $t < $acknowledge} { set t } else continue }]
    if {[llength $pulses] == 0} { figures::fail "write $index: WA rises with no drive pulse" }
    lappend result [dict create start $start acknowledge $acknowledge \
      time [expr {($acknowledge - $start) * 1e9}] pulses [llength $pulses] last [lindex $pulses end]]
    incr index
  }
  return $result
}

# Rises and falls of the disturb's gate where the run has it (the DR-6 copy)
proc attempts::disturb {dump} {
  if {![dict exists $dump disturb]} { return {} }
  set times [figures::vector $dump time]
  set gate [figures::vector $dump disturb]
  list [figures::crossings $times $gate 0.5 rise] [figures::crossings $times $gate 0.5 fall]
}

proc attempts::main {arguments} {
  if {[llength $arguments] ni {3 4}} {
    figures::fail "usage: tclsh benches/write_attempts.tcl DUMP PROGRAM VDD \[BASELINE\]"
  }
  lassign $arguments dump_path program_path vdd baseline_path
  if {![string is double -strict $vdd] || $vdd <= 0} { figures::fail "VDD '$vdd' is not a supply voltage" }
  set operations [figures::read_program $program_path]
  set count [llength [lsearch -all -index 0 $operations write]]
  if {$count == 0} { figures::fail "the program has no write" }
  set dump [figures::read_dump $dump_path]
  set writes [writes [figures::from_ready $dump $vdd] $vdd $count]
  if {$baseline_path ne ""} {
    set baseline [writes [figures::from_ready [figures::read_dump $baseline_path] $vdd] $vdd $count]
  }

  # each write, and against the same write without a retry
  set retried 0
  set index 0
  foreach write $writes {
    if {[dict get $write pulses] > 1} { incr retried }
    figures::say write_${index}_ns [dict get $write time]
    figures::say write_${index}_drive_pulses [dict get $write pulses]
    figures::say write_${index}_wa_ns [expr {[dict get $write acknowledge] * 1e9}]
    figures::say write_${index}_last_drive_to_wa_ns \
      [expr {([dict get $write acknowledge] - [dict get $write last]) * 1e9}]
    if {$baseline_path ne ""} {
      set other [lindex $baseline $index]
      if {[dict get $other pulses] != 1} {
        figures::fail "write $index drives [dict get $other pulses] times in the baseline run"
      }
      figures::say write_${index}_baseline_ns [dict get $other time]
      figures::say write_${index}_retry_cost_ns [expr {[dict get $write time] - [dict get $other time]}]
    }
    incr index
  }
  figures::say writes $count
  figures::say retried_writes $retried

  # the disturb's window, where there is one
  set window [disturb $dump]
  if {$window ne ""} {
    lassign $window rises falls
    figures::say disturb_pulses [llength $rises]
    if {[llength $rises] > 0} { figures::say disturb_on_ns [expr {[lindex $rises 0] * 1e9}] }
    if {[llength $falls] > 0} { figures::say disturb_off_ns [expr {[lindex $falls 0] * 1e9}] }
  }
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {attempts::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
