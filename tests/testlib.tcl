# Helpers shared by the Tcl tests: each check prints "ok NAME" or "not ok NAME - reason",
# which tests/run.tcl counts. Not a test itself (its name does not end in _test.tcl).

proc check {name script} {
  if {[catch {uplevel 1 $script} message]} {
    puts "not ok $name - $message"
  } else {
    puts "ok $name"
  }
}

proc near {got want tolerance} {
  if {abs($got - $want) > $tolerance} { error "got $got, want $want" }
}

# numbers compare as numbers, anything else as strings
proc equal {got want} {
  if {$got != $want} { error "got '$got', want '$want'" }
}

proc fails {script pattern} {
  if {![catch {uplevel 1 $script} message]} { error "no error, where one was due" }
  if {![string match $pattern $message]} { error "error '$message' is not '$pattern'" }
}

# a scratch folder under build/tests for one test file
proc test_folder {name} {
  set folder [file join [file dirname [info script]] .. build tests $name]
  file mkdir $folder
  return $folder
}

# For the tests of benches/figures.tcl, which they source first
# piecewise-linear vector on a common time grid: points is a list of {time value}
proc pwl {times points} {
  set point_times [lmap p $points {lindex $p 0}]
  set point_values [lmap p $points {lindex $p 1}]
  lmap t $times { figures::value_at $point_times $point_values $t }
}

# figures that a bench procedure prints, as "name = value" lines
proc capture {script} {
  set ::captured ""
  rename figures::say figures::say_original
  proc figures::say {name value} { append ::captured "$name = $value\n" }
  set status [catch {uplevel 1 $script} message]
  rename figures::say ""
  rename figures::say_original figures::say
  if {$status} { error $message }
  return $::captured
}

# Write TABLE (a dict of column name -> list of values, all of one length) to PATH: a line
# of names, then one line of values a row, as ngspice's wrdata writes them
proc write_columns {path table} {
  set names [dict keys $table]
  set rows [llength [dict get $table [lindex $names 0]]]
  set channel [open $path w]
  puts $channel [join $names " "]
  for {set i 0} {$i < $rows} {incr i} {
    puts $channel [join [lmap name $names {format %.9e [lindex [dict get $table $name] $i]}] " "]
  }
  close $channel
  return $path
}
