# Read SNM tests

source [file join [file dirname [info script]] .. benches snm.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder snm]
set cases [file join [file dirname [info script]] cases]
set script [file join [file dirname [info script]] .. benches snm.tcl]

# An inverter from 1 V down to a floor: 1 up to low, linear down to floor at high, floor after
proc inverter {input low high {floor 0.0}} {
  if {$input <= $low} { return 1.0 }
  if {$input >= $high} { return $floor }
  expr {1.0 - (1.0 - $floor) * ($input - $low) / ($high - $low)}
}

# A swept curve at 1 mV steps from 0 to 1 V, as {sweep response} pairs
proc curve {low high {floor 0.0}} {
  set points {}
  for {set step 0} {$step <= 1000} {incr step} {
    set input [expr {$step / 1000.0}]
    lappend points [list $input [inverter $input $low $high $floor]]
  }
  return $points
}

proc write_curve {path points} {
  set channel [open $path w]
  puts $channel " v-sweep           v(xcell.qb)"
  foreach point $points { puts $channel [format " %.10e  %.10e" {*}$point] }
  close $channel
}

proc in_mv {eyes} { lmap eye $eyes { expr {$eye * 1000} } }

# Symmetric pair, each switching from 0.4 to 0.6 V: the square runs from the knee (0.4, 1)
# of one curve to the rail x = 0 of the other, a side of 0.4 V in each eye
check symmetric_known {
  lassign [in_mv [snm::eyes [curve 0.4 0.6] [curve 0.4 0.6]]] low high
  near $low 400 0.5
  near $high 400 0.5
}

# Unequal pair, slopes of -10. qb(q) switches from 0.45 to 0.55 V, q(qb) from 0.30 to 0.40 V.
# q low: from the knee (0, 0.40) of q(qb) up the diagonal to the slope of qb(q),
#   0.40 + L = 1 - 10 (L - 0.45), so L = 5.1/11 = 463.64 mV (the knee (0.45, 1) gives 450).
# q high: from the knee (0.55, 0) of qb(q) to the slope of q(qb),
#   0.55 + L = 1 - 10 (L - 0.30), so L = 3.45/11 = 313.64 mV (the knee (1, 0.30) gives 300).
# With the curves swapped the eyes swap, and the smaller must be taken either way.
check unequal_eyes_known {
  lassign [in_mv [snm::eyes [curve 0.45 0.55] [curve 0.30 0.40]]] low high
  near $low 463.64 0.5
  near $high 313.64 0.5
}

check unequal_eyes_swapped {
  lassign [in_mv [snm::eyes [curve 0.30 0.40] [curve 0.45 0.55]]] low high
  near $low 313.64 0.5
  near $high 463.64 0.5
}

foreach {name first second} {smaller_eye_first {0.45 0.55} {0.30 0.40} smaller_eye_second {0.30 0.40} {0.45 0.55}} {
  check $name {
    set path_q [file join $folder q.dat]
    set path_qb [file join $folder qb.dat]
    write_curve $path_q [curve {*}$first]
    write_curve $path_qb [curve {*}$second]
    set output [exec tclsh $script $path_q $path_qb 1.0]
    if {![regexp {rsnm_mv = (\S+)} $output -> value]} { error "no figure in '$output'" }
    near $value 313.64 0.5
  }
}

# A read that destroys: q(qb) cannot pull below 0.6 V. The curves cross once, at (1, 0), so
# the eye of q low has closed and gives 0; the other spans the knee (0.6, 0) of qb(q) to
# the knee (1, 0.4) of q(qb), 400 mV
check closed_eye {
  lassign [in_mv [snm::eyes [curve 0.4 0.6] [curve 0.4 0.6 0.6]]] low high
  near $low 0 1e-6
  near $high 400 0.5
}

# A shallow symmetric pair, switching from 0.2 to 0.8 V: 200 mV in each eye
check shallow_pair_known {
  lassign [in_mv [snm::eyes [curve 0.2 0.8] [curve 0.2 0.8]]] low high
  near $low 200 0.5
  near $high 200 0.5
}

# Inputs that must fail
check missing_curve {
  fails {snm::read_curve [file join $folder absent.dat] 1.0} "*no curve file*"
}

check garbled_curve {
  fails {snm::read_curve [file join $cases snm_garbled.dat] 1.0} "*is not a number*"
}

check short_row_curve {
  fails {snm::read_curve [file join $cases snm_short_row.dat] 1.0} "*fields where two are due*"
}

check sweep_short_of_supply {
  set path [file join $folder half.dat]
  write_curve $path [lrange [curve 0.4 0.6] 0 500]
  fails {snm::read_curve $path 1.0} "*not 0 to 1.0 V*"
}

check sweep_not_rising {
  set path [file join $folder backwards.dat]
  set points [curve 0.4 0.6]
  write_curve $path [lreplace $points 10 11 [lindex $points 11] [lindex $points 10]]
  fails {snm::read_curve $path 1.0} "*does not rise*"
}

check no_header {
  set path [file join $folder headless.dat]
  set channel [open $path w]
  foreach point [curve 0.4 0.6] { puts $channel [format " %.10e  %.10e" {*}$point] }
  close $channel
  fails {snm::read_curve $path 1.0} "*names no sweep*"
}

check rising_response {
  set points {}
  for {set step 0} {$step <= 1000} {incr step} { lappend points [list [expr {$step / 1000.0}] [expr {min(1.0, 2.0 * $step / 1000.0)}]] }
  fails {snm::eyes $points [curve 0.4 0.6]} "*not a half cell*"
}

# The forced node written in place of the free one: its response is its sweep
check forced_node_copy {
  set points {}
  for {set step 0} {$step <= 1000} {incr step} { lappend points [list [expr {$step / 1000.0}] [expr {$step / 1000.0}]] }
  fails {snm::eyes [curve 0.4 0.6] $points} "*not a half cell*"
}

check command_line_missing_file {
  if {![catch {exec tclsh $script [file join $folder absent.dat] [file join $folder absent.dat] 1.0} message]} {
    error "exit status 0"
  }
  if {![string match "*no curve file*" $message]} { error "said '$message'" }
}
