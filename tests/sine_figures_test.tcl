# Sinusoidal supply figures tests

source [file join [file dirname [info script]] .. benches figures.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder sine_figures]
set script [file join [file dirname [info script]] .. benches figures.tcl]


proc figure {output name} {
  if {![regexp -line "^$name = (\\S+)$" $output -> value]} { error "no $name in '$output'" }
  return $value
}

set times {}
for {set i 0} {$i <= 4000} {incr i} { lappend times [expr {$i * 0.05e-9}] }

# Supply: 1.2 V at Ready, down to 0.75 V by 60 ns, held to 100 ns, up to 1.32 V by
# 140 ns, held. Write 1 at 5 ns (1.2 V), read 1 at 70 ns (0.75 V), write 2 at 110 ns
# (0.8925 V on the rising ramp), read 2 at 150 ns (1.32 V).
set supply_points {{0 1.2} {20e-9 1.2} {60e-9 0.75} {100e-9 0.75} {140e-9 1.32} {200e-9 1.32}}
set operations {{write 3 0x0FF0 1} {read 3 0x0FF0 0} {write 12 0x33CC 1} {read 12 0x33CC 0}}

# Read 1: RA rises only to 0.5 V, over half of 0.75 V but under 0.6 V, crossing 0.375 V at
# 72.05 ns: 2.05 ns. Its ones sit at 0.45 V and its zeros at 0.30 V. Read 2: RA crosses
# 0.66 V at 153 ns: 3 ns. Its ones sit at 0.72 V and its zeros at 0.63 V, over 0.6 V.
# Writes: WA crosses half the supply at 9 ns (4 ns) and at about 113.995 ns.
proc sine_dump {args} {
  global times supply_points
  array set options {ra2 1 ready_dip 0 supply {}}
  array set options $args
  set points [expr {$options(supply) eq "" ? $supply_points : $options(supply)}]
  set dump [dict create time $times vdd [pwl $times $points]]
  dict set dump wr [pwl $times {{0 0} {4.95e-9 0} {5.05e-9 1.2} {10e-9 1.2} {10.1e-9 0}
    {109.95e-9 0} {110.05e-9 0.8925} {116e-9 0.95} {116.1e-9 0} {200e-9 0}}]
  dict set dump wa [pwl $times {{0 0} {8.95e-9 0} {9.05e-9 1.2} {11e-9 1.2} {11.1e-9 0}
    {113.9e-9 0} {114.1e-9 1.0} {117e-9 1.0} {117.1e-9 0} {200e-9 0}}]
  dict set dump rr [pwl $times {{0 0} {69.95e-9 0} {70.05e-9 0.75} {75e-9 0.75} {75.1e-9 0}
    {149.95e-9 0} {150.05e-9 1.32} {156e-9 1.32} {156.1e-9 0} {200e-9 0}}]
  set ra_points {{0 0} {71.9e-9 0} {72.1e-9 0.5} {76e-9 0.5} {76.1e-9 0}}
  if {$options(ra2)} { lappend ra_points {152.9e-9 0} {153.1e-9 1.32} {157e-9 1.32} {157.1e-9 0} }
  lappend ra_points {200e-9 0}
  dict set dump ra [pwl $times $ra_points]
  if {$options(ready_dip)} {
    dict set dump ready [pwl $times {{0 1.2} {20e-9 1.2} {30e-9 1.0875} {30.1e-9 0.3} {31e-9 0.3} {31.1e-9 1.0} {40e-9 0.975} {60e-9 0.75} {200e-9 0.75}}]
  } else {
    dict set dump ready [dict get $dump vdd]
  }
  for {set bit 0} {$bit < 16} {incr bit} {
    set first [expr {((0x0FF0 >> $bit) & 1) ? 0.45 : 0.30}]
    set second [expr {((0x33CC >> $bit) & 1) ? 0.72 : 0.63}]
    dict set dump q$bit [pwl $times [list [list 0 $first] [list 100e-9 $first] [list 100.1e-9 $second] [list 200e-9 $second]]]
  }
  return $dump
}

check sine_known {
  set output [capture {figures::sine [sine_dump] $::operations 1.2}]
  equal [figure $output bit_errors] 0
  equal [figure $output bits_read] 32
  near [figure $output read1_ns] 2.05 0.01
  near [figure $output read2_ns] 3.0 0.01
  near [figure $output read1_vdd_v] 0.75 1e-6
  near [figure $output read2_vdd_v] 1.32 1e-6
  near [figure $output write1_ns] 4.0 0.01
  near [figure $output write1_vdd_v] 1.2 1e-6
  near [figure $output write2_ns] 3.995 0.01
  near [figure $output write2_vdd_v] 0.8925 0.002
  equal [figure $output unanswered_reads] 0
  equal [figure $output unanswered_writes] 0
  equal [figure $output ready_falls] 0
  near [figure $output vdd_min_v] 0.75 1e-6
  near [figure $output vdd_max_v] 1.32 1e-6
}

# The same waveforms judged at a fixed 0.6 V miss read 1 and misread read 2
check sine_fixed_half_differs {
  set result [figures::read_errors [sine_dump] $::operations 1.2]
  if {[dict get $result bit_errors] == 0} { error "a fixed half of VDD gave no errors" }
}

check sine_one_bit_wrong {
  set dump [sine_dump]
  # bit 0 of 0x33CC is 0: lift it over half of 1.32 V at read 2
  dict set dump q0 [pwl $::times {{0 0.30} {100e-9 0.30} {100.1e-9 0.70} {200e-9 0.70}}]
  set output [capture {figures::sine $dump $::operations 1.2}]
  equal [figure $output bit_errors] 1
}

check sine_read_unanswered {
  set output [capture {figures::sine [sine_dump ra2 0] $::operations 1.2}]
  equal [figure $output bit_errors] 16
  equal [figure $output bits_read] 16
  equal [figure $output unanswered_reads] 1
  if {[regexp {read2_ns} $output]} { error "an access time for a read that never completed" }
  near [figure $output read2_vdd_v] 1.32 1e-6
}

check sine_ready_fall {
  set output [capture {figures::sine [sine_dump ready_dip 1] $::operations 1.2}]
  equal [figure $output ready_falls] 1
}

check sine_swing_short {
  set points {{0 1.2} {20e-9 1.2} {60e-9 0.9} {100e-9 0.9} {140e-9 1.2} {200e-9 1.2}}
  fails {capture {figures::sine [sine_dump supply $points] $::operations 1.2}} "*short of 0.75 to 1.32 V*"
}

check sine_supply_at_ready_not_given {
  fails {capture {figures::sine [sine_dump] $::operations 1.08}} "*not the 1.08 V given*"
}

check sine_supply_collapses {
  set points {{0 1.2} {20e-9 1.2} {60e-9 0.3} {100e-9 0.75} {140e-9 1.32} {200e-9 1.32}}
  fails {capture {figures::sine [sine_dump supply $points] $::operations 1.2}} "*supply at the macro is at*"
}

check sine_missing_supply {
  set dump [sine_dump]
  dict unset dump vdd
  fails {capture {figures::sine $dump $::operations 1.2}} "*no vector vdd*"
}

check sine_missing_bit {
  set dump [sine_dump]
  dict unset dump q7
  fails {capture {figures::sine $dump $::operations 1.2}} "*no vector q7*"
}

check sine_other_operation {
  fails {capture {figures::sine [sine_dump] {{read 3 0x0FF0 0} {idle 2}} 1.2}} "*no idle operation*"
}

# Through the command line: a 5 ns supply ramp and Ready rising at 3 us before the dump
# above, which main cuts off
check sine_command_line {
  set dump [sine_dump]
  set names {time vdd wr wa rr ra ready}
  for {set bit 0} {$bit < 16} {incr bit} { lappend names q$bit }
  set path [file join $::folder sine.dat]
  set channel [open $path w]
  puts $channel [join $names " "]
  set lead {{0 0} {2e-9 0.48} {5e-9 1.2} {10e-9 1.2} {20e-9 1.2} {29e-9 1.2} {29.9e-9 1.2}}
  foreach point $lead {
    lassign $point t v
    set ready [expr {$t >= 29e-9 ? 1.2 * ($t - 29e-9) / 0.9e-9 : 0}]
    set row [list $t $v 0 0 0 0 $ready]
    for {set bit 0} {$bit < 16} {incr bit} { lappend row 0 }
    puts $channel [join $row " "]
  }
  set count [llength [dict get $dump time]]
  for {set i 0} {$i < $count} {incr i} {
    set row [list [expr {[lindex [dict get $dump time] $i] + 30e-9}]]
    foreach name [lrange $names 1 end] { lappend row [lindex [dict get $dump $name] $i] }
    puts $channel [join $row " "]
  }
  close $channel
  set program [file join $::folder sine_program.txt]
  set channel [open $program w]
  puts $channel "write 3 0x0FF0 flip\nread 3 0x0FF0\nwrite 12 0x33CC flip\nread 12 0x33CC\nend"
  close $channel
  set output [exec tclsh $::script sine $path $program 1.2]
  equal [figure $output bit_errors] 0
  equal [figure $output bits_read] 32
  near [figure $output read1_ns] 2.05 0.01
}
