# Project tests
#
# Runs every Tcl test (tests/*_test.tcl and tests/ctrl_explore.tcl) in its own tclsh, and
# every SystemVerilog test (tests/*.sv, with rtl/) in Icarus, and counts the lines that
# report a check: "ok NAME" or "PASS NAME", "not ok NAME" or "FAIL NAME". It ends with
# "N passed, N failed". A check named in tests/misses.txt is a known miss: it is listed and
# does not fail the run. A test that crashes, cannot be built, or reports nothing fails.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests]
file mkdir $work

set misses {}
if {[file readable [file join $here misses.txt]]} {
  set channel [open [file join $here misses.txt] r]
  while {[gets $channel line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
  }
  close $channel
}

set passed 0
set failed 0
set missed {}

proc count {label status output} {
  global passed failed missed misses
  set counted 0
  set bad 0
  foreach line [split $output "\n"] {
    if {[regexp {^(?:ok|PASS)\s+(\S.*)$} $line -> name]} {
      incr passed
      incr counted
    } elseif {[regexp {^(?:not ok|FAIL)\s+(\S.*)$} $line -> name]} {
      incr counted
      set key [lindex [split [lindex $name 0] ":"] 0]
      if {$key in $misses} {
        lappend missed $name
        puts "  known miss: $name"
      } else {
        incr failed
        incr bad
        puts "  FAILED: $name"
      }
    }
  }
  if {$counted == 0} {
    incr failed
    puts "  FAILED: $label reported no check"
    puts [join [lrange [split $output "\n"] end-10 end] "\n"]
  } elseif {$status != 0 && $bad == 0} {
    incr failed
    puts "  FAILED: $label exited with an error"
  }
}

set scripts [lsort [glob -nocomplain -directory $here *_test.tcl]]
lappend scripts [file join $here ctrl_explore.tcl]
foreach script $scripts {
  puts "running [file tail $script]"
  set status [catch {exec tclsh $script 2>@1} output]
  count [file tail $script] $status $output
}

foreach source [lsort [glob -nocomplain -directory $here *.sv]] {
  set name [file rootname [file tail $source]]
  puts "running $name (Icarus)"
  set image [file join $work $name.vvp]
  if {[catch {exec iverilog -g2012 -o $image $source {*}[glob [file join $root rtl *.sv]] 2>@1} message]} {
    incr failed
    puts "  FAILED: $name does not build: $message"
    continue
  }
  set status [catch {exec vvp -n $image 2>@1} output]
  count $name $status $output
}

foreach miss $missed { puts "known miss (listed in tests/misses.txt): $miss" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
