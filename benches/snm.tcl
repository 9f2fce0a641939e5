# Read static noise margin

namespace eval snm {}

proc snm::fail {message} {
  return -code error -errorcode SNM "snm: $message"
}

# Read a two-column wrdata file (sweep, response) with its header line, as a list of
# {sweep response} pairs. The sweep must rise from 0 to the supply.
proc snm::read_curve {path vdd} {
  if {![file readable $path]} { fail "no curve file $path" }
  set channel [open $path r]
  set header [regexp -all -inline {\S+} [gets $channel]]
  if {[llength $header] != 2 || [lindex $header 0] ne "v-sweep"} {
    close $channel
    fail "$path: the first line names no sweep and one response"
  }
  set points {}
  set line_number 1
  while {[gets $channel line] >= 0} {
    incr line_number
    if {[string trim $line] eq ""} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 2} {
      close $channel
      fail "$path:$line_number: [llength $fields] fields where two are due"
    }
    foreach field $fields {
      if {![string is double -strict $field]} {
        close $channel
        fail "$path:$line_number: '$field' is not a number"
      }
    }
    if {[llength $points] > 0 && [lindex $fields 0] <= [lindex $points end 0]} {
      close $channel
      fail "$path:$line_number: the sweep does not rise"
    }
    lappend points $fields
  }
  close $channel
  if {[llength $points] < 100} { fail "$path holds [llength $points] points, fewer than 100" }
  if {abs([lindex $points 0 0]) > 1e-6 * $vdd || abs([lindex $points end 0] - $vdd) > 1e-6 * $vdd} {
    fail "$path: the sweep runs from [lindex $points 0 0] to [lindex $points end 0] V, not 0 to $vdd V"
  }
  return $points
}

# Rotate by 45 degrees: u = (q - qb)/sqrt2 is constant along a square's diagonal from its
# lower left to its upper right corner, w = (q + qb)/sqrt2 runs along it. Returns the u and
# w lists in rising u.
proc snm::rotate {points} {
  set root2 [expr {sqrt(2.0)}]
  set us {}
  set ws {}
  foreach point $points {
    lassign $point q qb
    lappend us [expr {($q - $qb) / $root2}]
    lappend ws [expr {($q + $qb) / $root2}]
  }
  if {[lindex $us 0] > [lindex $us end]} {
    set us [lreverse $us]
    set ws [lreverse $ws]
  }
  set previous -Inf
  foreach u $us {
    if {$u <= $previous} { fail "a transfer curve rises faster than its sweep: not a half cell" }
    set previous $u
  }
  list $us $ws
}

# w at u, interpolated; u must lie within the list
proc snm::value_at {us ws u} {
  set low 0
  set high [expr {[llength $us] - 1}]
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $us $middle] <= $u} { set low $middle } else { set high $middle }
  }
  set u0 [lindex $us $low]
  set u1 [lindex $us $high]
  set w0 [lindex $ws $low]
  expr {$w0 + ([lindex $ws $high] - $w0) * ($u - $u0) / ($u1 - $u0)}
}

# The two eyes. qb_of_q is {q qb} with q swept, q_of_qb is {qb q} with qb swept. The
# separation along a diagonal, d = w(qb_of_q) - w(q_of_qb), is positive in the eye where
# the cell holds q low and negative in the other; between breakpoints it is linear, so
# its extremes lie at the breakpoints of the two curves. A square's side is its diagonal
# over sqrt2. An eye that has closed gives 0 or less. Returns {q_low q_high} in V.
proc snm::eyes {qb_of_q q_of_qb} {
  lassign [rotate $qb_of_q] us_first ws_first
  set swapped {}
  foreach point $q_of_qb { lappend swapped [list [lindex $point 1] [lindex $point 0]] }
  lassign [rotate $swapped] us_second ws_second

  set from [expr {max([lindex $us_first 0], [lindex $us_second 0])}]
  set to [expr {min([lindex $us_first end], [lindex $us_second end])}]
  if {$from >= $to} { fail "the two transfer curves share no diagonal" }

  set q_low -Inf
  set q_high -Inf
  foreach u [lsort -real -unique [concat $us_first $us_second [list $from $to]]] {
    if {$u < $from || $u > $to} continue
    set separation [expr {[value_at $us_first $ws_first $u] - [value_at $us_second $ws_second $u]}]
    set q_low [expr {max($q_low, $separation)}]
    set q_high [expr {max($q_high, -$separation)}]
  }
  set root2 [expr {sqrt(2.0)}]
  list [expr {$q_low / $root2}] [expr {$q_high / $root2}]
}

# The curves that benches/snm.sp wrote, q swept with qb read and qb swept with q read: each
# eye's square and the smaller of the two, in mV. Any fault in the input exits 1.
# Usage: tclsh benches/snm.tcl Q_CURVE QB_CURVE VDD
proc snm::main {arguments} {
  if {[llength $arguments] != 3} { fail "usage: tclsh benches/snm.tcl Q_CURVE QB_CURVE VDD" }
  lassign $arguments q_path qb_path vdd
  if {![string is double -strict $vdd] || $vdd <= 0} { fail "VDD '$vdd' is not a supply voltage" }
  lassign [eyes [read_curve $q_path $vdd] [read_curve $qb_path $vdd]] q_low q_high
  puts [format "snm_q_low_mv = %.4f" [expr {$q_low * 1000}]]
  puts [format "snm_q_high_mv = %.4f" [expr {$q_high * 1000}]]
  puts [format "rsnm_mv = %.4f" [expr {min($q_low, $q_high) * 1000}]]
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {snm::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
