# Bench figures tests
#
# Signals with known answers, written as waveforms in a temporary folder and read back
# through figures.tcl. Each test prints "ok NAME" or "not ok NAME - reason".

source [file join [file dirname [info script]] .. benches figures.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder figures]

proc write_dump {path names columns} {
  set channel [open $path w]
  puts $channel [join $names " "]
  set n [llength [lindex $columns 0]]
  for {set i 0} {$i < $n} {incr i} {
    puts $channel [join [lmap column $columns {format %.9e [lindex $column $i]}] " "]
  }
  close $channel
}

proc grid {from to step} {
  set times {}
  for {set i 0} {$from + $i * $step <= $to + 1e-18} {incr i} { lappend times [expr {$from + $i * $step}] }
  return $times
}

set vdd 1.2
set ns 1e-9
set times [grid 0 [expr {40 * $ns}] [expr {0.05 * $ns}]]

# A ramp from 0 to 1.2 V between 1 and 2 ns crosses 0.6 V at 1.5 ns, rising only
check crossing_known_time {
  set ramp [pwl $times [list {0 0} [list 1e-9 0] [list 2e-9 1.2] [list 40e-9 1.2]]]
  set found [figures::crossings $times $ramp 0.6 rise]
  equal [llength $found] 1
  near [lindex $found 0] 1.5e-9 1e-13
  equal [llength [figures::crossings $times $ramp 0.6 fall]] 0
}

# Two reads of 2 ns and 1 ns access, in both orders: the worst is 2 ns
foreach {name first second} {access_worst_first 2 1 access_worst_second 1 2} {
  check $name {
    set rr [pwl $times [list {0 0} {5e-9 0} {5.1e-9 1.2} {9e-9 1.2} {9.1e-9 0} {20e-9 0} {20.1e-9 1.2} {25e-9 1.2} {25.1e-9 0}]]
    set ra_points [list {0 0} [list [expr {(5.0 + $first) * 1e-9}] 0] [list [expr {(5.1 + $first) * 1e-9}] 1.2] {12e-9 1.2} {12.1e-9 0}]
    lappend ra_points [list [expr {(20.0 + $second) * 1e-9}] 0] [list [expr {(20.1 + $second) * 1e-9}] 1.2] {30e-9 1.2} {30.1e-9 0}
    set ra [pwl $times $ra_points]
    set dump [dict create time $times rr $rr ra $ra]
    lassign [figures::worst_delay $dump rr ra $vdd] worst unanswered
    near $worst 2.0 0.01
    equal $unanswered 0
  }
}

# A request with no acknowledge counts up to the end of the run
check access_unanswered {
  set rr [pwl $times [list {0 0} {5e-9 0} {5.1e-9 1.2} {40e-9 1.2}]]
  set ra [pwl $times [list {0 0} {40e-9 0}]]
  lassign [figures::worst_delay [dict create time $times rr $rr ra $ra] rr ra $vdd] worst unanswered
  near $worst [expr {40 - 5.05}] 0.01
  equal $unanswered 1
}

# Read data: two reads; the second has bit 0 wrong
proc read_dump {times acknowledges words} {
  global vdd
  set ra_points {{0 0}}
  foreach t $acknowledges { lappend ra_points [list [expr {$t - 0.05e-9}] 0] [list [expr {$t + 0.05e-9}] $vdd] [list [expr {$t + 2e-9}] $vdd] [list [expr {$t + 2.1e-9}] 0] }
  lappend ra_points [list 40e-9 0]
  set dump [dict create time $times ra [pwl $times $ra_points]]
  for {set bit 0} {$bit < 16} {incr bit} {
    set points {{0 0}}
    foreach t $acknowledges word $words {
      set level [expr {(($word >> $bit) & 1) ? $vdd : 0}]
      lappend points [list [expr {$t - 1e-9}] [lindex $points end 1]] [list [expr {$t - 0.9e-9}] $level]
    }
    lappend points [list 40e-9 [lindex $points end 1]]
    dict set dump q$bit [pwl $times $points]
  }
  return $dump
}

set two_reads {{read 0 0x5555 0} {read 1 0xAAAA 0}}

check read_errors_one_bit {
  set dump [read_dump $times {10e-9 20e-9} {0x5555 0xAAAB}]
  set result [figures::read_errors $dump $two_reads $vdd]
  equal [dict get $result bit_errors] 1
  equal [dict get $result bits_read] 32
}

check read_errors_clean {
  set dump [read_dump $times {10e-9 20e-9} {0x5555 0xAAAA}]
  equal [dict get [figures::read_errors $dump $two_reads $vdd] bit_errors] 0
}

check read_errors_missing_read {
  set dump [read_dump $times {10e-9} {0x5555}]
  set result [figures::read_errors $dump $two_reads $vdd]
  equal [dict get $result bit_errors] 16
  equal [dict get $result bits_read] 16
}

check read_errors_spurious_acknowledge {
  set dump [read_dump $times {10e-9 20e-9 30e-9} {0x5555 0xAAAA 0x0000}]
  set result [figures::read_errors $dump $two_reads $vdd]
  equal [dict get $result bit_errors] 16
  equal [dict get $result spurious_acknowledges] 1
}

check read_errors_after_powerdown_only {
  set dump [read_dump $times {10e-9 20e-9} {0x0000 0xAAAA}]
  set result [figures::read_errors $dump {{read 0 0x5555 0} {powerdown 2} {read 1 0xAAAA 0}} $vdd]
  equal [dict get $result bit_errors] 0
  equal [dict get $result bits_read] 16
}

# Read margin: the bitline falls 0.6 V/ns from 1 ns, its inverter rises 1.2 V/ns from
# 1.5 ns; they cross at 2 ns and 0.6 V. RA rises at 2.5 ns with the bitline at 0.3 V:
# 300 mV. Column 7 is given 120 mV, in BL or in BLB, and must be the worst.
proc margin_dump {weak_column weak_side} {
  global times vdd
  set dump [dict create time $times]
  dict set dump rr [pwl $times {{0 0} {0.5e-9 0} {0.6e-9 1.2} {40e-9 1.2}}]
  dict set dump ra [pwl $times {{0 0} {2.45e-9 0} {2.55e-9 1.2} {40e-9 1.2}}]
  for {set column 0} {$column < 16} {incr column} {
    set falling [pwl $times {{0 1.2} {1e-9 1.2} {3e-9 0} {40e-9 0}}]
    set sense [pwl $times {{0 0} {1.5e-9 0} {2.5e-9 1.2} {40e-9 1.2}}]
    if {$column == $weak_column} {
      # same inverter, a bitline that has fallen 100 mV less by 2.5 ns (it crosses 0.6 V later)
      set falling [pwl $times {{0 1.2} {1e-9 1.2} {3.4e-9 0} {40e-9 0}}]
      set sense [pwl $times {{0 0} {1.5e-9 0} {2.5e-9 0.75} {3e-9 1.2} {40e-9 1.2}}]
    }
    set steady [pwl $times {{0 1.2} {40e-9 1.2}}]
    set low [pwl $times {{0 0} {40e-9 0}}]
    if {$column == $weak_column && $weak_side eq "blb"} {
      dict set dump bl$column $steady
      dict set dump sbl$column $low
      dict set dump blb$column $falling
      dict set dump sblb$column $sense
    } else {
      dict set dump bl$column $falling
      dict set dump sbl$column $sense
      dict set dump blb$column $steady
      dict set dump sblb$column $low
    }
  }
  return $dump
}

check margin_known {
  set result [figures::read_margin [margin_dump -1 bl] $vdd]
  near [dict get $result margin_mv] 300 1
  equal [dict get $result untripped_columns] 0
}

foreach side {bl blb} {
  check margin_worst_column_$side {
    set result [figures::read_margin [margin_dump 7 $side] $vdd]
    equal [dict get $result margin_column] 7
    # the weak bitline: 1.2 - 0.5 * (t - 1); the weak inverter: 0.75 * (t - 1.5), ns
    # cross at t = 2.26 ns, 0.57 V; at 2.5 ns the bitline is at 0.45 V: margin 120 mV
    near [dict get $result margin_mv] 120 1
  }
}

check margin_untripped_column {
  set dump [margin_dump -1 bl]
  dict set dump sbl3 [pwl $times {{0 0} {40e-9 0}}]
  set result [figures::read_margin $dump $vdd]
  equal [dict get $result untripped_columns] 1
  near [dict get $result margin_mv] 0 1e-9
}

# DR-3: column 15's lower bitline at each PDONE and RE rise; the bitline sits at 1.2 V at
# the first rise of each and at 0.9 V (BLB) at the second, so the least is 0.9 V; a
# control that never rises must fail
proc bitline_dump {} {
  global times
  set dump [dict create time $times]
  dict set dump bl15 [pwl $times {{0 1.2} {40e-9 1.2}}]
  dict set dump blb15 [pwl $times {{0 1.2} {19e-9 1.2} {20e-9 0.9} {24e-9 0.9} {25e-9 1.2} {40e-9 1.2}}]
  dict set dump pdone [pwl $times {{0 0} {4.9e-9 0} {5.1e-9 1.2} {10e-9 1.2} {10.1e-9 0} {21.9e-9 0} {22.1e-9 1.2} {40e-9 1.2}}]
  dict set dump re [pwl $times {{0 0} {5.9e-9 0} {6.1e-9 1.2} {8e-9 1.2} {8.1e-9 0} {22.9e-9 0} {23.1e-9 1.2} {40e-9 1.2}}]
  return $dump
}

check bitline_at_known {
  near [figures::bitline_at [bitline_dump] 1.2 pdone] 0.9 1e-6
  near [figures::bitline_at [bitline_dump] 1.2 re] 0.9 1e-6
}

check bitline_at_first_rise_only {
  set dump [bitline_dump]
  dict set dump re [pwl $times {{0 0} {5.9e-9 0} {6.1e-9 1.2} {40e-9 1.2}}]
  near [figures::bitline_at $dump 1.2 re] 1.2 1e-6
}

check bitline_at_no_rise {
  set dump [bitline_dump]
  dict set dump pdone [pwl $times {{0 0} {40e-9 0}}]
  fails {figures::bitline_at $dump 1.2 pdone} "*pdone never rises*"
}

# Energy: 1 mA from 1.2 V for the 2 ns handshake is 2.4 pJ; the other write draws 2 mA
check energy_known {
  set dump [dict create time $times]
  dict set dump vdd [pwl $times {{0 1.2} {40e-9 1.2}}]
  dict set dump ivdd [pwl $times {{0 0} {4.99e-9 0} {5e-9 -1e-3} {7e-9 -1e-3} {7.01e-9 0} {14.99e-9 0} {15e-9 -2e-3} {17e-9 -2e-3} {17.01e-9 0} {40e-9 0}}]
  dict set dump wr [pwl $times {{0 0} {4.95e-9 0} {5.05e-9 1.2} {6e-9 1.2} {6.1e-9 0} {14.95e-9 0} {15.05e-9 1.2} {16e-9 1.2} {16.1e-9 0} {40e-9 0}}]
  dict set dump wa [pwl $times {{0 0} {5.5e-9 0} {5.6e-9 1.2} {6.95e-9 1.2} {7.05e-9 0} {15.5e-9 0} {15.6e-9 1.2} {16.95e-9 1.2} {17.05e-9 0} {40e-9 0}}]
  near [figures::write_energy $dump 1.2 {0}] 2.4 0.02
  near [figures::write_energy $dump 1.2 {0 1}] 4.8 0.04
  near [figures::write_energy $dump 1.2 {1 0}] 4.8 0.04
}

# From Ready: an RA glitch at 3 ns, during the ramp, is cut off; Ready rises at 10 ns
check from_ready_cuts_ramp {
  set dump [dict create time $times]
  dict set dump ready [pwl $times {{0 0} {9.95e-9 0} {10.05e-9 1.2} {40e-9 1.2}}]
  dict set dump ra [pwl $times {{0 0} {2.9e-9 0} {3e-9 1.0} {3.5e-9 1.0} {3.6e-9 0} {20e-9 0} {20.1e-9 1.2} {40e-9 1.2}}]
  set cut [figures::from_ready $dump 1.2]
  equal [llength [figures::crossings [dict get $cut time] [dict get $cut ra] 0.6 rise]] 1
  near [lindex [dict get $cut time] 0] 10e-9 1.1e-9
  equal [llength [figures::crossings [dict get $dump time] [dict get $dump ra] 0.6 rise]] 2
}

# From Ready: Ready itself glitching at 4 ns, in the ramp, is not taken for the start
check from_ready_skips_ramp_glitch {
  set dump [dict create time $times]
  dict set dump ready [pwl $times {{0 0} {3.9e-9 0} {4e-9 0.9} {4.4e-9 0.9} {4.5e-9 0} {19.95e-9 0} {20.05e-9 1.2} {40e-9 1.2}}]
  dict set dump ra [pwl $times {{0 0} {3.9e-9 0} {4e-9 0.9} {4.4e-9 0.9} {4.5e-9 0} {30e-9 0} {30.1e-9 1.2} {40e-9 1.2}}]
  set cut [figures::from_ready $dump 1.2]
  near [lindex [dict get $cut time] 0] 20e-9 1.1e-9
  equal [llength [figures::crossings [dict get $cut time] [dict get $cut ra] 0.6 rise]] 1
}

check from_ready_never {
  set dump [dict create time $times ready [pwl $times {{0 0} {40e-9 0}}]]
  fails {figures::from_ready $dump 1.2} "*Ready never rises*"
}

# Drive pulses: three rises of WE, the last one short, and none in a flat line
check drive_pulses_known {
  set dump [dict create time $times]
  dict set dump we0 [pwl $times {{0 0} {5e-9 0} {5.1e-9 1.2} {8e-9 1.2} {8.1e-9 0} {12e-9 0} {12.1e-9 1.2} {20e-9 1.2} {20.1e-9 0} {30e-9 0} {30.05e-9 1.2} {30.4e-9 1.2} {30.45e-9 0} {40e-9 0}}]
  equal [figures::drive_pulses $dump 1.2] 3
  dict set dump we0 [pwl $times {{0 1.2} {40e-9 1.2}}]
  equal [figures::drive_pulses $dump 1.2] 0
}

check drive_pulses_missing {
  fails {figures::drive_pulses [dict create time $times] 1.2} "*we0*"
}

check overlap_known {
  set a [figures::above [pwl $times {{0 0} {10e-9 0} {10.001e-9 1} {20e-9 1} {20.001e-9 0} {40e-9 0}}] 0.5]
  set b [figures::above [pwl $times {{0 0} {15e-9 0} {15.001e-9 1} {40e-9 1}}] 0.5]
  near [figures::overlap $times $a $b] 5000 60
}

# Inputs that must fail
check missing_dump {
  fails {figures::read_dump [file join $folder absent.dat]} "*no waveform file*"
}

check garbled_dump {
  fails {figures::read_dump [file join [file dirname [info script]] cases garbled.dat]} "*is not a number*"
}

check short_row_dump {
  fails {figures::read_dump [file join [file dirname [info script]] cases short_row.dat]} "*fields where the header names*"
}

check missing_vector {
  set dump [dict create time $times rr $times]
  fails {figures::worst_delay $dump rr ra 1.2} "*no vector ra*"
}

check program_without_end {
  fails {figures::read_program [file join [file dirname [info script]] cases no_end.txt]} "*no end line*"
}

check program_unknown_operation {
  fails {figures::read_program [file join [file dirname [info script]] cases bad_operation.txt]} "*unknown operation*"
}

check round_trip_through_file {
  set path [file join $folder round.dat]
  set ramp [pwl $times [list {0 0} [list 1e-9 0] [list 2e-9 1.2] [list 40e-9 1.2]]]
  write_dump $path {time rr} [list $times $ramp]
  set dump [figures::read_dump $path]
  near [lindex [figures::crossings [dict get $dump time] [dict get $dump rr] 0.6 rise] 0] 1.5e-9 1e-13
}

check command_line_bad_bench {
  set path [file join $folder round.dat]
  set program [file join [file dirname [info script]] cases no_end.txt]
  set script [file join [file dirname [info script]] .. benches figures.tcl]
  if {![catch {exec tclsh $script nobench $path $program 1.2} message]} { error "exit status 0" }
  if {![string match "*no bench named nobench*" $message]} { error "said '$message'" }
}

# Wake: PD falls at 10, 20 and 30 ns; Ready rises 3, 5 and 4 ns later (and in the other
# order): the worst is 5 ns either way. A program with three power-down cycles.
set three_cycles {{powerdown 0.2} {powerdown 0.2} {powerdown 0.2}}
proc wake_dump {delays} {
  global times
  set pd_points {{0 0}}
  set ready_points {{0 1.2}}
  foreach start {5e-9 15e-9 25e-9} fall {10e-9 20e-9 30e-9} delay $delays {
    lappend pd_points [list [expr {$start - 0.05e-9}] 0] [list [expr {$start + 0.05e-9}] 1.2] [list [expr {$fall - 0.05e-9}] 1.2] [list [expr {$fall + 0.05e-9}] 0]
    set up [expr {$fall + $delay * 1e-9}]
    lappend ready_points [list [expr {$start + 0.95e-9}] 1.2] [list [expr {$start + 1.05e-9}] 0] [list [expr {$up - 0.05e-9}] 0] [list [expr {$up + 0.05e-9}] 1.2]
  }
  lappend pd_points {40e-9 0}
  lappend ready_points {40e-9 1.2}
  dict create time $times pd [pwl $times $pd_points] ready [pwl $times $ready_points]
}
proc full_wake_dump {delays} {
  global times
  set dump [wake_dump $delays]
  set hs_points {{0 0}}
  foreach fall {10e-9 20e-9 30e-9} {
    lappend hs_points [list [expr {$fall - 4.05e-9}] 0] [list [expr {$fall - 3.95e-9}] 0] [list [expr {$fall + 0.95e-9}] 0] [list [expr {$fall + 1.05e-9}] 1.2] [list [expr {$fall + 2.9e-9}] 1.2] [list [expr {$fall + 3e-9}] 0]
  }
  lappend hs_points {40e-9 0}
  dict set dump hs_en [pwl $times $hs_points]
  dict set dump vddp [pwl $times {{0 1.1} {40e-9 1.1}}]
  dict set dump ivdd [pwl $times {{0 -1e-3} {40e-9 -1e-3}}]
  dict set dump ra [pwl $times {{0 0} {40e-9 0}}]
  for {set bit 0} {$bit < 16} {incr bit} { dict set dump q$bit [pwl $times {{0 0} {40e-9 0}}] }
  return $dump
}

foreach {name delays} {wake_worst_middle {3 5 4} wake_worst_last {3 4 5} wake_worst_first {5 3 4}} {
  check $name {
    set output [capture {figures::wake [full_wake_dump $delays] $::three_cycles 1.2}]
    if {![regexp {t_wake_ns = (\S+)} $output -> value]} { error "no figure in '$output'" }
    near $value 5.0 0.01
    regexp {vddp_weak_end_v = (\S+)} $output -> level
    near $level 1.1 0.001
    regexp {i_strong_peak_ma = (\S+)} $output -> peak
    near $peak 1.0 0.001
  }
}

check wake_no_strong_step {
  set dump [full_wake_dump {3 5 4}]
  dict set dump hs_en [pwl $times {{0 0} {40e-9 0}}]
  fails {figures::wake $dump $::three_cycles 1.2} "*strong header step never came*"
}

check wake_too_few_cycles {
  set dump [wake_dump {3 5 4}]
  fails {figures::wake $dump {{powerdown 0.2} {powerdown 0.2} {powerdown 0.2} {powerdown 0.2}} 1.2} "*PD falls where the program has 4*"
}

# Power-down current: 0.5 uA drawn for the last 200 ns, after 2 uA before: mean 0.5 uA
check pd_current_known {
  set long [grid 0 1e-6 5e-9]
  set current [pwl $long {{0 -2e-6} {0.79e-6 -2e-6} {0.8e-6 -0.5e-6} {1e-6 -0.5e-6}}]
  set output [capture {figures::pd [dict create time $long ivdd $current] {} 1.32}]
  if {![regexp {i_pd_ua = (\S+)} $output -> value]} { error "no figure in '$output'" }
  near $value 0.5 0.01
}

check pd_window_too_short {
  set short [grid 0 100e-9 5e-9]
  fails {figures::pd [dict create time $short ivdd [lrepeat [llength $short] -1e-6]] {} 1.32} "*shorter than 200 ns*"
}
