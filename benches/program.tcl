# Bench programs
#
# Writes, for one bench, the client's program as ngspice control commands (client.ctl), the
# same program as text with the expected data (program.txt, read by figures.tcl) and the
# array preload (preload.sp).
# Usage: tclsh benches/program.tcl NAME FOLDER

set words 16

proc checkerboard {word} { expr {$word % 2 ? 0xAAAA : 0x5555} }
proc inverse {value} { expr {~$value & 0xFFFF} }

# Each program is a list of operations {write A D} {read A D} {idle US} {powerdown US},
# and a preload, a list of 16 words. Programs are as short as their rows allow: a read of
# the whole macro costs about 30 CPU-s at tt, a write about 2.4 times that, and every run
# about a minute more for power-on and wake (doc/design-notes.md); the rows expand to
# some 70 runs.

# March: the inverse of the checkerboard preloaded, then the checkerboard written to every
# word and read, then its inverse written and read: every cell is written both ways, every
# write flips all 16 bits, and 512 bits are read
proc program_march {} {
  global words
  set preload {}
  for {set w 0} {$w < $words} {incr w} { lappend preload [inverse [checkerboard $w]] }
  set ops {}
  foreach pattern {checkerboard inverse_checkerboard} {
    for {set w 0} {$w < $words} {incr w} { lappend ops [list write $w [$pattern $w]] }
    for {set w 0} {$w < $words} {incr w} { lappend ops [list read $w [$pattern $w]] }
  }
  list $preload $ops
}
proc inverse_checkerboard {word} { inverse [checkerboard $word] }

# Two reads of opposite data back to back, at both ends of the decoder: every column
# reads a 0 and a 1, and the second read follows the first at once. D is held at the
# complement of the word read, so every column's write compare reads BAD: a read must
# still wait for every column (DR-11)
proc program_read {} {
  set preload {0x5555 0xAAAA 0xFFFF 0x0000 0x5555 0xAAAA 0xFFFF 0x0000
               0x5555 0xAAAA 0xFFFF 0x0000 0x5555 0xAAAA 0xFFFF 0xAAAA}
  set ops {}
  foreach w {0 15} { lappend ops [list read $w [lindex $preload $w] complement] }
  list $preload $ops
}

# The model bench's whole-macro read (model/bench.tcl): the read bench's first read alone,
# word 0 with D at the complement, where column 15 reads a 0 on BL15 as in the model's array
# bench; a second read would add a fifth of the run's cost for a figure the model does not give
proc program_model {} {
  lassign [program_read] preload ops
  list $preload [lrange $ops 0 0]
}

# Two writes that flip all 16 bits, at both ends of the decoder, each read back: the write
# time, the write energy and the read-back in every run of the sign-off
proc program_write {} {
  set preload {0x5555 0xAAAA 0x0000 0x0000 0x0000 0x0000 0x0000 0x0000
               0x0000 0x0000 0x0000 0x0000 0x0000 0x0000 0x0000 0xAAAA}
  set writes {{0 0xAAAA} {15 0x5555}}
  set ops {}
  foreach item $writes { lappend ops [list write {*}$item] }
  foreach item $writes { lappend ops [list read {*}$item] }
  list $preload $ops
}

# The four directed words of DR-1, where column 15 already holds D15 and every other column
# must flip (a drive that must not end early), then two writes that flip all 16 bits, then
# the directed words read back: a design-review run (make review-dr1), not a sign-off bench
proc program_directed {} {
  set preload {0x0000 0xFFFF 0x7FFF 0x8000 0x5555 0xAAAA 0x0000 0x0000
               0x0000 0x0000 0x0000 0x0000 0x0000 0x0000 0x0000 0x0000}
  set writes {{0 0x7FFF} {1 0x8000} {2 0x0000} {3 0xFFFF} {4 0xAAAA} {5 0x5555}}
  set ops {}
  foreach item $writes { lappend ops [list write {*}$item] }
  foreach item [lrange $writes 0 3] { lappend ops [list read {*}$item] }
  list $preload $ops
}

# 0xFFFF read (output latches at 1), three power-down cycles, a late first read, then
# every word
proc program_wake {} {
  set preload {}
  for {set w 0} {$w < 16} {incr w} { lappend preload [expr {$w == 0 ? 0xFFFF : [checkerboard $w]}] }
  set ops [list [list read 0 0xFFFF]]
  for {set cycle 0} {$cycle < 3} {incr cycle} { lappend ops [list powerdown 0.2] }
  lappend ops [list idle 2]
  for {set w 0} {$w < 16} {incr w} { lappend ops [list read $w [lindex $preload $w]] }
  list $preload $ops
}

# Power-down from power-on: the stated state is the deck's
proc program_pd {} {
  set preload {}
  for {set w 0} {$w < 16} {incr w} { lappend preload [checkerboard $w] }
  list $preload {}
}

# Sinusoidal supply: both polarities of words 3 and 12, every write flipping all 16 bits and
# read back before the next write. The patterns differ from every other word, so a read of
# the wrong word shows. The sine bench's own client (benches/sine_client.tcl) spreads the
# operations over one period of the supply.
proc program_sine {} {
  global words
  set pattern(3) 0x0FF0
  set pattern(12) 0x33CC
  set preload {}
  for {set w 0} {$w < $words} {incr w} {
    lappend preload [expr {[info exists pattern($w)] ? [inverse $pattern($w)] : [checkerboard $w]}]
  }
  set ops {}
  foreach value {first second} {
    foreach w {3 12} {
      set data [expr {$value eq "first" ? $pattern($w) : [inverse $pattern($w)]}]
      lappend ops [list write $w $data] [list read $w $data]
    }
  }
  list $preload $ops
}

# One operation of the client, as ngspice control commands. The client sets its sources
# with alter and resumes the transient until the macro answers, or until a bound on the
# simulated time of that step, sized for the slowest corner (ss, 0.75 V, 0 C) with room to
# spare: a macro that stops answering, or retries a write without end, costs a bounded
# stretch of simulation. Once a step has no answer within its bound, the run reaches its
# stop time, or the transient stops short of its condition (a failed time step ends the
# analysis, and a further resume would start it again from the operating point), every
# later step is skipped. A write that retries once at ss 0.75 V 0 C takes 154 ns (make
# review-retry RETRY_CORNER=ss), so the bound on one handshake leaves room for it.
set bound(handshake) 250e-9
set bound(sequencer) 2e-6

proc wait_for {condition {within ""}} {
  # the condition again, tested on the last point reached
  if {![regexp {^(\S+) ([<>]) \$&(\S+)$} $condition -> vector relation bound]} {
    error "wait_for: cannot read condition '$condition'"
  }
  # A stop is set with the bound as $& prints it, to six digits, so a time is tested
  # against the bound less 1 ns; a level's bound (VDD/2) prints exactly
  set test [expr {$relation eq ">" ? "gt" : "lt"}]
  if {$vector eq "time"} {
    set met "time\[last\] $test $bound - 1e-9"
  } else {
    set met "${vector}\[last\] $test $bound"
  }
  set lines [list "if running > 0" "  stop when $condition"]
  if {$within ne ""} {
    lappend lines "  let deadline = time\[length(time)-1\] + $within" "  stop when time > \$&deadline"
  }
  return [concat $lines [list \
    "  resume" \
    "  delete all" \
    "  let last = length(time) - 1" \
    "  if time\[last\] > tlimit" \
    "    let running = 0" \
    "  else" \
    "    if $met" \
    "    else" \
    "      echo \"client: no $vector $relation $bound within the step's bound, or the transient ended\"" \
    "      let running = 0" \
    "    end" \
    "  end" \
    "end"]]
}

proc wait_time {seconds} {
  return [concat [list "let until = time\[length(time)-1\] + $seconds"] [wait_for {time > $&until}]]
}

proc set_source {name level} {
  return "alter vset$name dc = [expr {$level ? {$&benchvdd} : 0}]"
}

proc client_lines {ops} {
  set lines {}
  lappend lines "* start: VDD ramps up from 0 V in 5 ns with PD low; the sequencer's model starts in"
  lappend lines "* its off state and wakes: weak step, E2 strong step, E5 Ready. Every step runs at a"
  lappend lines "* charge tolerance of 1e-15 C, power-on at the deck's truncation tolerance and the"
  lappend lines "* accesses at 30 (doc/design-notes.md)"
  lappend lines "option chgtol=1e-15"
  lappend lines "* Ready is watched once the supply is up: a buffer on a rising supply can pass VDD/2"
  lappend lines "stop when time > 10n"
  lappend lines "run"
  lappend lines "delete all"
  lappend lines "let half = benchvdd / 2"
  lappend lines "let tlimit = 0.999 * benchstop"
  lappend lines "let running = 1"
  set lines [concat $lines [wait_for "v(ready) > \$&half" $::bound(sequencer)]]
  lappend lines "set xtrtol=30"
  foreach op $ops {
    lassign $op kind first second
    switch $kind {
      write - read {
        set request [expr {$kind eq "write" ? "wr" : "rr"}]
        set acknowledge [expr {$kind eq "write" ? "wa" : "ra"}]
        lappend lines [format "* %s %d 0x%04X" $kind $first $second]
        for {set bit 0} {$bit < 4} {incr bit} { lappend lines [set_source a$bit [expr {($first >> $bit) & 1}]] }
        if {$kind eq "write"} {
          for {set bit 0} {$bit < 16} {incr bit} { lappend lines [set_source d$bit [expr {($second >> $bit) & 1}]] }
        } elseif {[lindex $op 3] eq "complement"} {
          set data [inverse $second]
          for {set bit 0} {$bit < 16} {incr bit} { lappend lines [set_source d$bit [expr {($data >> $bit) & 1}]] }
        }
        lappend lines [set_source $request 1]
        set lines [concat $lines [wait_for "v($acknowledge) > \$&half" $::bound(handshake)]]
        lappend lines [set_source $request 0]
        set lines [concat $lines [wait_for "v($acknowledge) < \$&half" $::bound(handshake)]]
      }
      idle {
        lappend lines "* idle $first us, clock stopped, with the step bound lifted"
        lappend lines [set_source clken 0]
        set lines [concat $lines [lift_bound] [wait_time ${first}e-6] [restore_bound]]
        lappend lines [set_source clken 1]
      }
      powerdown {
        lappend lines "* power-down: PD rises after a CLK edge; once the sequencer is off the clock"
        lappend lines "* stops for $first us, then PD falls 1 ns after the first edge of the restarted clock;"
        lappend lines "* the step bound is lifted from the first wait to Ready's rise"
        set lines [concat $lines [lift_bound]]
        set lines [concat $lines [wait_for "v(clk) > \$&half" $::bound(sequencer)]]
        lappend lines [set_source pd 1]
        set lines [concat $lines [pin_step] [wait_for "v(ready) < \$&half" $::bound(sequencer)]]
        set lines [concat $lines [wait_time 250e-9]]
        set lines [concat $lines [dwell_lines $first]]
        set lines [concat $lines [wake_lines] [restore_bound]]
      }
    }
  }
  return $lines
}

# Between accesses the wake program lifts the step bound: ngspice sets it again at every
# resume, from the .tran step unless nostepsizelimit is set, and then from a fiftieth of
# the stop time (with no largest step of the .tran's own). The bound returns, and holds
# for a short settle, before the next request: the first step after a resume still takes
# the bound it had before.
proc lift_bound {} {
  return [list "set nostepsizelimit"]
}

proc restore_bound {} {
  return [concat [list "unset nostepsizelimit"] [wait_time 2e-9]]
}

# A setting reaches its bridge at the next time point, so with the bound lifted a short wait
# holds PD to 1 ns after its CLK edge: the wake time is counted from PD's fall
proc pin_step {} {
  return [wait_time 0.2e-9]
}

# A dwell with the clock stopped, where nothing switches
proc dwell_lines {microseconds} {
  set lines [list [set_source clken 0]]
  set lines [concat $lines [wait_time ${microseconds}e-6]]
  lappend lines [set_source clken 1]
  return $lines
}

proc wake_lines {} {
  set lines [wait_for "v(clk) > \$&half" $::bound(sequencer)]
  lappend lines [set_source pd 0]
  return [concat $lines [pin_step] [wait_for "v(ready) > \$&half" $::bound(sequencer)]]
}

proc write_program {name folder} {
  lassign [program_$name] preload ops
  file mkdir $folder

  set text [open [file join $folder program.txt] w]
  puts $text "# Generated by benches/program.tcl for the $name bench; do not edit."
  set contents $preload
  foreach op $ops {
    lassign $op kind first second
    switch $kind {
      write - read {
        set line [format "%s %d 0x%04X" $kind $first $second]
        if {$kind eq "write"} {
          if {$second == [inverse [lindex $contents $first]]} { append line " flip" }
          lset contents $first $second
        }
        puts $text $line
      }
      idle - powerdown { puts $text "$kind $first" }
    }
  }
  puts $text "end"
  close $text

  set control [open [file join $folder client.ctl] w]
  puts $control "* Generated by benches/program.tcl for the $name bench; do not edit."
  puts $control [join [client_lines $ops] "\n"]
  close $control

  # The preload: a 10 kohm conductance to ground on the node of every cell that holds 0,
  # named as in the core's flat extraction (xarray/xr0c0/q becomes xarray_xr0c0_q),
  # through the operating point, the 5 ns supply ramp and 1 ns more, fading out by 7 ns.
  # An .ic on the 512 cell nodes would cost more than the run, and current sources drive
  # the operating point's first iterations far off (doc/design-notes.md).
  set preload_file [open [file join $folder preload.sp] w]
  puts $preload_file "* Generated by benches/program.tcl for the $name bench; do not edit."
  puts $preload_file "* 10 kohm beats a cell's pull-up (tens of uA at most) by a wide margin"
  puts $preload_file "vpreloadgate preloadgate 0 pwl(0 1 6n 1 7n 0)"
  for {set w 0} {$w < 16} {incr w} {
    set value [lindex $preload $w]
    for {set b 0} {$b < 16} {incr b} {
      set node [format "xw.xcore.xarray_xr%dc%d_%s" $w $b [expr {(($value >> $b) & 1) ? "qb" : "q"}]]
      puts $preload_file [format "bpreload%dc%d %s 0 i = v(%s) * v(preloadgate) * 1e-4" $w $b $node $node]
    }
  }
  close $preload_file
}

if {[info script] eq $argv0} {
  if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/program.tcl NAME FOLDER"
    exit 2
  }
  lassign $argv name folder
  if {[info procs program_$name] eq ""} {
    puts stderr "program.tcl: no program named $name"
    exit 2
  }
  write_program $name $folder
  puts "program.tcl: $name written to $folder"
}
