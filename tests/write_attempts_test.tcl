# Write attempts tests
#
# Two writes on a known time grid, one of them driven twice, in both orders; the same
# program without a retry as the baseline; and inputs that must fail.

source [file join [file dirname [info script]] .. benches write_attempts.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder write_attempts]
set program [file join [file dirname [info script]] cases write_attempts_program.txt]
set vdd 1.2

proc grid {from to step} {
  set times {}
  for {set i 0} {$from + $i * $step <= $to + 1e-18} {incr i} { lappend times [expr {$from + $i * $step}] }
  return $times
}
set times [grid 0 80e-9 0.05e-9]

# points of a signal high over each {from to} window (ns), with 0.1 ns edges
proc pulses {windows} {
  global vdd
  set points {{0 0}}
  foreach window $windows {
    lassign $window from to
    lappend points [list [expr {($from - 0.05) * 1e-9}] 0] [list [expr {($from + 0.05) * 1e-9}] $vdd]
    lappend points [list [expr {($to - 0.05) * 1e-9}] $vdd] [list [expr {($to + 0.05) * 1e-9}] 0]
  }
  lappend points {80e-9 0}
  return $points
}

# Ready at 11 ns; each write {WR window, WA window, WE windows}
proc bench_dump {writes {disturb {}}} {
  global times vdd
  set wr {}
  set wa {}
  set we {}
  foreach write $writes {
    lassign $write request acknowledge drives
    lappend wr $request
    if {$acknowledge ne ""} { lappend wa $acknowledge }
    lappend we {*}$drives
  }
  set dump [dict create time $times ready [pwl $times [pulses {{11 79}}]]]
  dict set dump wr [pwl $times [pulses $wr]]
  dict set dump wa [pwl $times [pulses $wa]]
  dict set dump we0 [pwl $times [pulses $we]]
  if {$disturb ne ""} {
    dict set dump disturb [pwl $times [lmap p [pulses $disturb] { list [lindex $p 0] [expr {[lindex $p 1] / $vdd}] }]]
  }
  return $dump
}

proc write_dump {path dump} { write_columns $path $dump }

# the retried write: WR 20-36 ns, WE 21-25 and 30-34, WA 35-37 (15 ns, 5 ns after the
# last drive); the other: WR 45-50 ns, WE 46-48, WA 49-51 (4 ns); WA falls 2 ns after it
# rises, so an edge taken the wrong way shows
set retried {{20 36} {35 37} {{21 25} {30 34}}}
set single {{45 50} {49 51} {{46 48}}}
set single_early {{20 25} {24 26} {{21 23}}}
set retried_late {{45 61} {60 62} {{46 50} {55 59}}}

check retried_first {
  set found [attempts::writes [bench_dump [list $retried $single]] $vdd 2]
  near [dict get [lindex $found 0] time] 15 0.01
  equal [dict get [lindex $found 0] pulses] 2
  near [expr {([dict get [lindex $found 0] acknowledge] - [dict get [lindex $found 0] last]) * 1e9}] 5 0.01
  near [dict get [lindex $found 1] time] 4 0.01
  equal [dict get [lindex $found 1] pulses] 1
}

check retried_second {
  set found [attempts::writes [bench_dump [list $single_early $retried_late]] $vdd 2]
  near [dict get [lindex $found 0] time] 4 0.01
  equal [dict get [lindex $found 0] pulses] 1
  near [dict get [lindex $found 1] time] 15 0.01
  equal [dict get [lindex $found 1] pulses] 2
}

# the same program without the retry: 6 ns and 4 ns, so the retry costs 9 ns and 0 ns
set copy [write_dump [file join $folder copy.dat] [bench_dump [list $retried $single] {{26 29}}]]
set baseline [write_dump [file join $folder baseline.dat] [bench_dump [list {{20 27} {26 28} {{21 25}}} $single]]]

check cost_against_baseline {
  set printed [capture { attempts::main [list $copy $program $vdd $baseline] }]
  foreach {name want} {write_0_ns 15 write_0_baseline_ns 6 write_0_retry_cost_ns 9
                       write_1_ns 4 write_1_retry_cost_ns 0 write_0_last_drive_to_wa_ns 5
                       write_0_wa_ns 35 disturb_on_ns 26 disturb_off_ns 29} {
    if {![regexp -line "^$name = (\\S+)$" $printed - got]} { error "no $name in:\n$printed" }
    near $got $want 0.01
  }
  foreach {name want} {write_0_drive_pulses 2 write_1_drive_pulses 1 writes 2 retried_writes 1 disturb_pulses 1} {
    if {![regexp -line "^$name = (\\S+)$" $printed - got]} { error "no $name in:\n$printed" }
    equal $got $want
  }
}

check no_retry_no_disturb {
  set printed [capture { attempts::main [list $baseline $program $vdd] }]
  if {![regexp -line {^retried_writes = 0$} $printed]} { error "retried_writes is not 0 in:\n$printed" }
  if {[regexp {baseline|disturb} $printed]} { error "figures of absent inputs in:\n$printed" }
}

check baseline_with_retry {
  fails { capture { attempts::main [list $copy $program $vdd $copy] } } "*drives 2 times in the baseline*"
}

check unanswered_write {
  fails { attempts::writes [bench_dump [list $retried {{45 50} {} {{46 48}}}]] $vdd 2 } "*write 1: WA never rises*"
}

check fewer_writes_than_program {
  fails { attempts::writes [bench_dump [list $retried]] $vdd 2 } "*WR rises 1 times where the program writes 2*"
}

check no_drive_vector {
  set dump [bench_dump [list $retried $single]]
  dict unset dump we0
  fails { attempts::writes $dump $vdd 2 } "*no vector we0*"
}

check missing_dump {
  fails { capture { attempts::main [list [file join $folder none.dat] $program $vdd] } } "*no waveform file*"
}

check garbled_dump {
  fails { capture { attempts::main [list [file join [file dirname [info script]] cases garbled.dat] $program $vdd] } } "*is not a number*"
}

check missing_program {
  fails { capture { attempts::main [list $copy [file join $folder none.txt] $vdd] } } "*no program file*"
}

check bad_supply {
  fails { capture { attempts::main [list $copy $program 0] } } "*not a supply voltage*"
}
