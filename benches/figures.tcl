# Bench figures
#
# Reads the waveforms that a whole-macro bench wrote with wrdata (one time column, named
# vectors) and the program that its client ran, and prints the bench's figures as
# `name = value`. Any missing file, vector or unreadable line is an error (exit 1).
# Usage: tclsh benches/figures.tcl BENCH DUMP PROGRAM VDD

namespace eval figures {}

proc figures::fail {message} {
  return -code error -errorcode FIGURES "figures: $message"
}

# Read a wrdata file with a header line: returns a dict of name -> list of values
proc figures::read_dump {path} {
  if {![file readable $path]} { fail "no waveform file $path" }
  set channel [open $path r]
  set header [gets $channel]
  set names [regexp -all -inline {\S+} $header]
  if {[lindex $names 0] ne "time" || [llength $names] < 2} {
    close $channel
    fail "$path: the first line names no time column and vectors"
  }
  set width [llength $names]
  set columns [lrepeat $width {}]
  set line_number 1
  set previous -Inf
  while {[gets $channel line] >= 0} {
    incr line_number
    if {[string trim $line] eq ""} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
      close $channel
      fail "$path:$line_number: [llength $fields] fields where the header names $width"
    }
    foreach field $fields {
      if {![string is double -strict $field]} {
        close $channel
        fail "$path:$line_number: '$field' is not a number"
      }
    }
    if {[lindex $fields 0] < $previous} {
      close $channel
      fail "$path:$line_number: time goes backwards"
    }
    set previous [lindex $fields 0]
    for {set i 0} {$i < $width} {incr i} {
      lset columns $i end+1 [lindex $fields $i]
    }
  }
  close $channel
  if {[llength [lindex $columns 0]] < 2} { fail "$path holds fewer than two time points" }
  set dump {}
  foreach name $names column $columns {
    dict set dump [string tolower $name] $column
  }
  return $dump
}

proc figures::vector {dump name} {
  set key [string tolower $name]
  if {![dict exists $dump $key]} { fail "the waveforms have no vector $name" }
  dict get $dump $key
}

# The waveforms from the first rise of Ready on. Before it the supply is still ramping up
# from 0 V and the client makes no request, so nothing earlier is an answer: an output
# that moves with the ramp is not taken for an acknowledge. The rows' figures are all
# taken after it.
proc figures::from_ready {dump vdd} {
  set times [vector $dump time]
  set rises [crossings $times [vector $dump ready] [expr {$vdd / 2}] rise]
  # The supply is up and the preload faded by 10 ns, where the client starts to watch
  # Ready: an output buffer on the rising supply can pass VDD/2 before (ss 0.75 V)
  set rises [lmap t $rises { if {$t >= 10e-9} { set t } else continue }]
  if {[llength $rises] == 0} { fail "Ready never rises" }
  set start [lindex $rises 0]
  set first 0
  while {[lindex $times $first] < $start} { incr first }
  set cut {}
  dict for {name values} $dump { dict set cut $name [lrange $values $first end] }
  return $cut
}

# Times at which values cross level in the given direction (rise or fall), interpolated
proc figures::crossings {times values level direction} {
  set found {}
  set previous_time [lindex $times 0]
  set previous_value [lindex $values 0]
  foreach t [lrange $times 1 end] v [lrange $values 1 end] {
    set crossed [expr {$direction eq "rise" ? ($previous_value < $level && $v >= $level)
                                            : ($previous_value > $level && $v <= $level)}]
    if {$crossed} {
      lappend found [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
    }
    set previous_time $t
    set previous_value $v
  }
  return $found
}

# Value at time t, interpolated
proc figures::value_at {times values t} {
  set n [llength $times]
  if {$t <= [lindex $times 0]} { return [lindex $values 0] }
  if {$t >= [lindex $times end]} { return [lindex $values end] }
  set low 0
  set high [expr {$n - 1}]
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
  }
  set t0 [lindex $times $low]
  set t1 [lindex $times $high]
  set v0 [lindex $values $low]
  set v1 [lindex $values $high]
  if {$t1 == $t0} { return $v1 }
  expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Integral of values over [from, to], trapezoidal
proc figures::integral {times values from to} {
  set sum 0.0
  set previous_time $from
  set previous_value [value_at $times $values $from]
  foreach t $times v $values {
    if {$t <= $from} continue
    if {$t >= $to} break
    set sum [expr {$sum + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
    set previous_time $t
    set previous_value $v
  }
  set last [value_at $times $values $to]
  expr {$sum + 0.5 * ($last + $previous_value) * ($to - $previous_time)}
}

# The program: a list of {kind address data} or {kind count}
proc figures::read_program {path} {
  if {![file readable $path]} { fail "no program file $path" }
  set channel [open $path r]
  set operations {}
  set ended 0
  while {[gets $channel line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
      write - read {
        set flag [lindex $words 3]
        if {[llength $words] ni {3 4} || ![string is integer -strict [lindex $words 1]]
            || ![regexp {^0x[0-9A-Fa-f]{4}$} [lindex $words 2]]
            || ($flag ne "" && ($flag ne "flip" || [lindex $words 0] ne "write"))} {
          close $channel
          fail "$path: cannot read '$line'"
        }
        lappend operations [list [lindex $words 0] [lindex $words 1] [expr {[lindex $words 2]}] [expr {$flag eq "flip"}]]
      }
      idle - powerdown {
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
          close $channel
          fail "$path: cannot read '$line'"
        }
        lappend operations $words
      }
      end { set ended 1 }
      default {
        close $channel
        fail "$path: unknown operation '$line'"
      }
    }
  }
  close $channel
  if {!$ended} { fail "$path has no end line" }
  return $operations
}

# Reads: the k-th RA rise answers the k-th read. Bits are counted over the reads after the
# last power-down (all reads where there is none). A read that never completes counts all
# its 16 bits as errors; so does an acknowledge that no read asked for.
proc figures::read_errors {dump operations vdd} {
  set times [vector $dump time]
  set acknowledges [crossings $times [vector $dump ra] [expr {$vdd / 2}] rise]
  set first_counted 0
  set index 0
  foreach operation $operations {
    if {[lindex $operation 0] eq "powerdown"} { set first_counted $index }
    if {[lindex $operation 0] eq "read"} { incr index }
  }
  set errors 0
  set read 0
  set index 0
  foreach operation $operations {
    if {[lindex $operation 0] ne "read"} continue
    set counted [expr {$index >= $first_counted}]
    if {$index < [llength $acknowledges]} {
      set t [lindex $acknowledges $index]
      set expected [lindex $operation 2]
      set wrong 0
      for {set bit 0} {$bit < 16} {incr bit} {
        set level [value_at $times [vector $dump q$bit] $t]
        set got [expr {$level > $vdd / 2}]
        if {$got != (($expected >> $bit) & 1)} { incr wrong }
      }
      if {$counted} {
        incr errors $wrong
        incr read 16
      }
    } elseif {$counted} {
      incr errors 16
    }
    incr index
  }
  set spurious [expr {max(0, [llength $acknowledges] - $index)}]
  incr errors [expr {16 * $spurious}]
  dict create bit_errors $errors bits_read $read spurious_acknowledges $spurious
}

# Worst delay from the k-th rise of one vector to the k-th rise of another, in ns. A start
# with no answer counts up to the end of the run, a bound that the limit then judges.
proc figures::worst_delay {dump from to vdd} {
  set times [vector $dump time]
  set starts [crossings $times [vector $dump $from] [expr {$vdd / 2}] rise]
  set ends [crossings $times [vector $dump $to] [expr {$vdd / 2}] rise]
  if {[llength $starts] == 0} { fail "$from never rises" }
  set worst -Inf
  set unanswered 0
  foreach start $starts end [lrange $ends 0 [expr {[llength $starts] - 1}]] {
    if {$end eq ""} {
      set end [lindex $times end]
      incr unanswered
    }
    if {$end < $start} { fail "$to rises before $from" }
    set worst [expr {max($worst, $end - $start)}]
  }
  list [expr {$worst * 1e9}] $unanswered
}

# Read margin: at each RA rise, for every column, the trip point of the sense inverter on
# the falling bitline (where the bitline crosses that inverter's output during the read)
# less the bitline's voltage. A column whose inverter never tripped has a margin of at
# most 0, and is given 0.
proc figures::read_margin {dump vdd} {
  set times [vector $dump time]
  set requests [crossings $times [vector $dump rr] [expr {$vdd / 2}] rise]
  set acknowledges [crossings $times [vector $dump ra] [expr {$vdd / 2}] rise]
  if {[llength $acknowledges] == 0} { fail "no read completed" }
  set worst Inf
  set worst_column -1
  set untripped 0
  foreach start $requests end $acknowledges {
    if {$end eq "" || $start eq ""} break
    for {set column 0} {$column < 16} {incr column} {
      set bl [vector $dump bl$column]
      set blb [vector $dump blb$column]
      if {[value_at $times $bl $end] < [value_at $times $blb $end]} {
        set falling $bl
        set sense [vector $dump sbl$column]
      } else {
        set falling $blb
        set sense [vector $dump sblb$column]
      }
      set trip ""
      set previous_difference ""
      foreach t $times fall $falling out $sense {
        if {$t < $start} continue
        if {$t > $end} break
        set difference [expr {$fall - $out}]
        if {$previous_difference ne "" && $previous_difference > 0 && $difference <= 0} {
          set fraction [expr {$previous_difference / ($previous_difference - $difference)}]
          set trip [expr {$previous_fall + $fraction * ($fall - $previous_fall)}]
          break
        }
        set previous_difference $difference
        set previous_fall $fall
      }
      set level [value_at $times $falling $end]
      if {$trip eq ""} {
        incr untripped
        set margin 0.0
      } else {
        set margin [expr {($trip - $level) * 1000}]
      }
      if {$margin < $worst} {
        set worst $margin
        set worst_column $column
      }
    }
  }
  dict create margin_mv $worst margin_column $worst_column untripped_columns $untripped
}

# DR-3: the lower of column 15's bitlines at each rise of a control (PDONE, the precharge
# done; RE, the latches opening), in V; the least over the run. A column that was not
# fully precharged when its detector or its latch was armed shows here.
proc figures::bitline_at {dump vdd control} {
  set times [vector $dump time]
  set rises [crossings $times [vector $dump $control] [expr {$vdd / 2}] rise]
  if {[llength $rises] == 0} { fail "$control never rises" }
  set bl [vector $dump bl15]
  set blb [vector $dump blb15]
  set least Inf
  foreach t $rises {
    set least [expr {min($least, [value_at $times $bl $t], [value_at $times $blb $t])}]
  }
  return $least
}

# Energy drawn from VDD over each whole write handshake (WR rise to WA fall) of the writes
# marked in flips, in pJ; the worst is returned
proc figures::write_energy {dump vdd flips} {
  set times [vector $dump time]
  set power {}
  foreach v [vector $dump vdd] i [vector $dump ivdd] { lappend power [expr {-$v * $i}] }
  set starts [crossings $times [vector $dump wr] [expr {$vdd / 2}] rise]
  set ends [crossings $times [vector $dump wa] [expr {$vdd / 2}] fall]
  set worst -Inf
  foreach index $flips {
    if {$index >= [llength $ends]} { fail "write $index never completed" }
    set energy [integral $times $power [lindex $starts $index] [lindex $ends $index]]
    set worst [expr {max($worst, $energy * 1e12)}]
  }
  return $worst
}

# Drive pulses: rises of the buffered write enable. One a write that reads back right the
# first time; each retry after a wrong read-back adds one.
proc figures::drive_pulses {dump vdd} {
  llength [crossings [vector $dump time] [vector $dump we0] [expr {$vdd / 2}] rise]
}

# Total time during which two conditions hold at once, in ps
proc figures::overlap {times first second} {
  set total 0.0
  set previous_time [lindex $times 0]
  set previous_state 0
  foreach t $times a $first b $second {
    if {$previous_state} { set total [expr {$total + $t - $previous_time}] }
    set previous_state [expr {$a && $b}]
    set previous_time $t
  }
  expr {$total * 1e12}
}

proc figures::above {values level} {
  set out {}
  foreach v $values { lappend out [expr {$v > $level}] }
  return $out
}

proc figures::below {values level} {
  set out {}
  foreach v $values { lappend out [expr {$v < $level}] }
  return $out
}

proc figures::say {name value} {
  if {[string is integer -strict $value]} {
    puts "$name = $value"
  } else {
    puts [format "%s = %.6g" $name $value]
  }
}

proc figures::march {dump operations vdd} {
  set result [read_errors $dump $operations $vdd]
  dict for {name value} $result { say $name $value }
}

proc figures::read {dump operations vdd} {
  lassign [worst_delay $dump rr ra $vdd] access unanswered
  say t_access_ns $access
  say unanswered_reads $unanswered
  dict for {name value} [read_margin $dump $vdd] { say $name $value }
  set result [read_errors $dump $operations $vdd]
  say read_bit_errors [dict get $result bit_errors]
  say bl15_at_pdone_v [bitline_at $dump $vdd pdone]
  say bl15_at_re_v [bitline_at $dump $vdd re]
}

proc figures::write {dump operations vdd} {
  lassign [worst_delay $dump wr wa $vdd] access unanswered
  say t_write_ns $access
  say unanswered_writes $unanswered

  set result [read_errors $dump $operations $vdd]
  say bit_errors [dict get $result bit_errors]
  say bits_read [dict get $result bits_read]

  # wordline against the precharge gate at column 15, and against WE at column 0
  set times [vector $dump time]
  set wordline_up [lrepeat [llength $times] 0]
  foreach name [dict keys $dump wl*] {
    set up [above [dict get $dump $name] [expr {0.3 * $vdd}]]
    set merged {}
    foreach a $wordline_up b $up { lappend merged [expr {$a || $b}] }
    set wordline_up $merged
  }
  set precharge_on [below [vector $dump pre15] [expr {0.7 * $vdd}]]
  say wl_precharge_overlap_ps [overlap $times $wordline_up $precharge_on]
  set drive_on [above [vector $dump we0] [expr {0.5 * $vdd}]]
  say wl_we_overlap_ps [overlap $times $wordline_up $drive_on]
  say drive_pulses [drive_pulses $dump $vdd]

  # the writes that flip all 16 bits, as the program marks them; last, as a write that
  # never completed leaves no energy to give and fails the run after the other figures
  set flips {}
  set index 0
  foreach operation $operations {
    if {[lindex $operation 0] eq "write" && [lindex $operation 3]} { lappend flips $index }
    if {[lindex $operation 0] eq "write"} { incr index }
  }
  if {[llength $flips] == 0} { fail "the program has no write that flips every bit" }
  say e_write_pj [write_energy $dump $vdd $flips]
}

proc figures::wake {dump operations vdd} {
  set times [vector $dump time]
  set falls [crossings $times [vector $dump pd] [expr {$vdd / 2}] fall]
  set readies [crossings $times [vector $dump ready] [expr {$vdd / 2}] rise]
  set cycles 0
  foreach operation $operations { if {[lindex $operation 0] eq "powerdown"} { incr cycles } }
  if {[llength $falls] < $cycles || $cycles == 0} { fail "[llength $falls] PD falls where the program has $cycles power-down cycles" }
  set worst -Inf
  foreach fall $falls {
    set ready ""
    foreach r $readies { if {$r > $fall} { set ready $r; break } }
    if {$ready eq ""} { set ready [lindex $times end] }
    set worst [expr {max($worst, $ready - $fall)}]
  }
  say t_wake_ns [expr {$worst * 1e9}]

  # supply current at the strong step, and VDDP when the weak step ends
  set strong_steps [crossings $times [vector $dump hs_en] [expr {$vdd / 2}] rise]
  set current {}
  foreach i [vector $dump ivdd] { lappend current [expr {-$i}] }
  set peak -Inf
  set lowest Inf
  foreach step $strong_steps {
    set lowest [expr {min($lowest, [value_at $times [vector $dump vddp] $step])}]
    foreach t $times i $current {
      if {$t < $step} continue
      if {$t > $step + 20e-9} break
      set peak [expr {max($peak, $i)}]
    }
  }
  if {[llength $strong_steps] == 0} { fail "the strong header step never came" }
  say i_strong_peak_ma [expr {$peak * 1e3}]
  say vddp_weak_end_v $lowest

  set result [read_errors $dump $operations $vdd]
  dict for {name value} $result { say $name $value }
}

proc figures::pd {dump operations vdd} {
  set times [vector $dump time]
  set current {}
  foreach i [vector $dump ivdd] { lappend current [expr {-$i}] }
  set to [lindex $times end]
  set from [expr {$to - 200e-9}]
  if {$from < [lindex $times 0]} { fail "the power-down window is shorter than 200 ns" }
  say i_pd_ua [expr {[integral $times $current $from $to] / ($to - $from) * 1e6}]
}

# Sinusoidal supply: every level is judged against half the supply at the macro's VDD pin at
# that instant, so each vector is divided by that supply and judged at 0.5. The supply
# must be that of a powered macro (over 0.5 V) at every point from Ready on.
proc figures::per_supply {dump} {
  set times [vector $dump time]
  set supply [vector $dump vdd]
  foreach t $times s $supply {
    if {$s < 0.5} { fail "the supply at the macro is at $s V at $t s" }
  }
  set relative {}
  dict for {name values} $dump {
    if {$name in {time vdd}} {
      dict set relative $name $values
      continue
    }
    dict set relative $name [lmap v $values s $supply { expr {$v / $s} }]
  }
  return $relative
}

# The supply swings between the specification's 0.75 and 1.32 V. The dump starts at Ready's
# rise, before the sine starts, where the supply is the VDD given. Each access is printed
# with the supply at its request and its time to acknowledge; a read or write that never
# completes is counted, and so are Ready's falls.
proc figures::sine {dump operations vdd} {
  set times [vector $dump time]
  set supply [vector $dump vdd]
  if {abs([lindex $supply 0] - $vdd) > 0.02 * $vdd} {
    fail "the supply at Ready's rise is [lindex $supply 0] V, not the $vdd V given"
  }
  set relative [per_supply $dump]

  set result [read_errors $relative $operations 1.0]
  dict for {name value} $result { say $name $value }

  set unanswered(read) 0
  set unanswered(write) 0
  foreach kind {read write} request {rr wr} acknowledge {ra wa} {
    set requests($kind) [crossings $times [vector $relative $request] 0.5 rise]
    set acknowledges($kind) [crossings $times [vector $relative $acknowledge] 0.5 rise]
    set count($kind) 0
  }
  foreach operation $operations {
    set kind [lindex $operation 0]
    if {$kind ni {read write}} { fail "the sine bench has no $kind operation" }
    set index $count($kind)
    incr count($kind)
    set label $kind$count($kind)
    set start [lindex $requests($kind) $index]
    set end [lindex $acknowledges($kind) $index]
    if {$start ne ""} { say ${label}_vdd_v [value_at $times $supply $start] }
    if {$start ne "" && $end ne ""} {
      if {$end < $start} { fail "$label is acknowledged before its request" }
      say ${label}_ns [expr {($end - $start) * 1e9}]
    } else {
      incr unanswered($kind)
    }
  }
  say unanswered_reads $unanswered(read)
  say unanswered_writes $unanswered(write)
  say ready_falls [llength [crossings $times [vector $relative ready] 0.5 fall]]

  set lowest [tcl::mathfunc::min {*}$supply]
  set highest [tcl::mathfunc::max {*}$supply]
  say vdd_min_v $lowest
  say vdd_max_v $highest
  if {$unanswered(read) == 0 && $unanswered(write) == 0 && ($lowest > 0.765 || $highest < 1.305)} {
    fail "the supply at the macro spans $lowest to $highest V, short of 0.75 to 1.32 V"
  }
}

proc figures::main {arguments} {
  if {[llength $arguments] != 4} { fail "usage: tclsh benches/figures.tcl BENCH DUMP PROGRAM VDD" }
  lassign $arguments bench dump_path program_path vdd
  if {[info procs ::figures::$bench] eq "" || $bench in {main fail say}} { fail "no bench named $bench" }
  if {![string is double -strict $vdd] || $vdd <= 0} { fail "VDD '$vdd' is not a supply voltage" }
  set dump [read_dump $dump_path]
  set operations [read_program $program_path]
  if {$bench ne "pd"} { set dump [from_ready $dump $vdd] }
  $bench $dump $operations $vdd
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {figures::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
