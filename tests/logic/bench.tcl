# Logic bench

namespace eval logicfig {}

proc logicfig::fail {message} {
  return -code error -errorcode LOGICFIG "logic bench: $message"
}

# one "name = integer" line, exactly once
proc logicfig::count {text name source} {
  set found [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
  if {[llength $found] == 0} { fail "$source printed no $name" }
  if {[llength $found] > 2} { fail "$source printed $name more than once" }
  set value [lindex $found 1]
  if {![string is digit -strict $value]} { fail "$source: $name '$value' is not a count" }
  return [scan $value %d]
}

# checks and failures of the self-checking bench, from its output and exit
# status; its own totals must agree with the lines it printed
proc logicfig::bench {text status} {
  if {![regexp -line {^\S+:\d+: \$finish called} $text]} {
    fail "the bench did not run to its end (exit status $status)"
  }
  if {$status != 0} { fail "the bench exited with status $status" }
  set checks [count $text checks bench]
  set failures [count $text failures bench]
  set passed [regexp -all -line {^ok   \S} $text]
  set failed [regexp -all -line {^FAIL \S} $text]
  if {$passed + $failed != $checks || $failed != $failures} {
    fail "the bench counts $checks checks and $failures failures, but printed $passed ok and $failed FAIL lines"
  }
  return [dict create checks $checks failures $failures]
}

# unknown output bits after the reset sequence; a failing test still gives
# its count
proc logicfig::reset {text} {
  return [count $text reset_unknowns "reset test"]
}

proc logicfig::say {name value} {
  puts "$name = $value"
}

# build and run one Icarus test; returns its output and exit status
proc logicfig::simulate {name work sources} {
  set image [file join $work $name.vvp]
  file delete $image
  if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "$name does not build: $message"
  }
  set status [catch {exec vvp -n $image 2>@1} output options]
  if {$status} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
      set status [lindex $code 2]
    } else {
      fail "$name did not run: $output"
    }
  }
  set channel [open [file join $work $name.log] w]
  puts -nonewline $channel $output
  close $channel
  return [list $output $status]
}

proc logicfig::main {} {
  set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
  foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
  }
  set work [file join $root build logic]
  file mkdir $work

  puts "logic: self-checking bench around the model (build/logic/bench.log)"
  lassign [simulate bench $work [list \
    [file join $root tests logic bench.sv] \
    [file join $root model wattsi_model.sv] \
    [file join $root rtl seq.sv]]] output status
  set figures [bench $output $status]

  puts "logic: reset test (build/logic/reset.log)"
  lassign [simulate reset $work [list \
    [file join $root tests seq_reset.sv] \
    [file join $root rtl seq.sv]]] reset_output reset_status
  set unknowns [reset $reset_output]
  if {$reset_status != 0} {
    puts "logic: the reset test's sequence failed (exit status $reset_status), see build/logic/reset.log"
  }

  say checks [dict get $figures checks]
  say failures [dict get $figures failures]
  say reset_unknowns $unknowns
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {logicfig::main} message]} {
    puts stderr $message
    exit 1
  }
}
