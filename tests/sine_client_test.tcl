# Sinusoidal supply program tests

source [file join [file dirname [info script]] .. benches sine_client.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder sine_client]

proc read_lines {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  split [string trim $text] "\n"
}

# Both polarities of words 3 and 12, each write flipping all 16 bits and read back next
check sine_program {
  lassign [program_sine] preload ops
  equal [llength $ops] 8
  equal [format 0x%04X [lindex $preload 3]] 0xF00F
  equal [format 0x%04X [lindex $preload 12]] 0xCC33
  set contents $preload
  foreach {write read} $ops {
    lassign $write kind word data
    equal $kind write
    equal $data [inverse [lindex $contents $word]]
    lset contents $word $data
    equal $read [list read $word $data]
  }
  set written [lsort -unique [lmap op $ops {format "%d 0x%04X" [lindex $op 1] [lindex $op 2]}]]
  equal $written [list "12 0x33CC" "12 0xCC33" "3 0x0FF0" "3 0xF00F"]
}

# No other word holds a pattern of words 3 and 12, so a read of the wrong word shows
check sine_patterns_unique {
  lassign [program_sine] preload ops
  foreach op $ops {
    lassign $op kind word data
    for {set other 0} {$other < 16} {incr other} {
      if {$other != 3 && $other != 12 && [lindex $preload $other] == $data} {
        error "word $other holds [format 0x%04X $data] too"
      }
    }
  }
}

# Eight operations 45 degrees apart from 3/16 of a turn
check sine_turns {
  near [sine_turn 0] 0.1875 1e-12
  near [sine_turn 4] 0.6875 1e-12
  near [sine_turn 7] 1.0625 1e-12
}

# The client waits for each slot, then decides on half the instantaneous supply, never on
# a fixed level
check sine_client_waits {
  write_sine_client $folder
  set lines [read_lines [file join $folder sine_client.ctl]]
  equal [llength [lsearch -all $lines "let until = sineorigin + *"]] 8
  equal [lindex [lsearch -all -inline $lines "let until = sineorigin + *"] 3] \
    {let until = sineorigin + (0.5625 - sinephase / (2 * pi)) * sineperiod}
  equal [llength [lsearch -all $lines "  stop when v(halfwa) > \$&zero"]] 4
  equal [llength [lsearch -all $lines "  stop when v(halfra) < \$&zero"]] 4
  if {[lsearch $lines "*stop when v(ra)*"] >= 0 || [lsearch $lines "*stop when v(wa)*"] >= 0} {
    error "a wait on an acknowledge at a fixed level"
  }
  if {[file exists [file join $folder client.ctl]]} { error "the generic client is left beside it" }
}

# Power-on and wake as in the other benches, then the sine's start
check sine_client_start {
  set lines [read_lines [file join $folder sine_client.ctl]]
  set ready [lsearch $lines "  stop when v(ready) > \$&half"]
  set start [lsearch $lines "alter vsinestart dc = \$&sineorigin"]
  set first [lsearch $lines "* write 3 0x0FF0 at 0.1875 of a turn"]
  if {$ready < 0 || $start < $ready || $first < $start} { error "Ready at $ready, sine at $start, first write at $first" }
}

check sine_client_rejects_idle {
  fails {sine_client_lines {{idle 2}}} "*no idle operation*"
}
