# Model block bench figures
#
# Turns the waveforms of the model's block benches into the figures of the fit: delays in
# ns, currents in uA, capacitance in fF, levels in V. Each figure is taken inside the
# phase of its own supply plateau; a crossing missing there, a missing vector or an
# unreadable line is an error.

namespace eval modelfig {}

proc modelfig::fail {message} {
  return -code error -errorcode MODELFIG "model figures: $message"
}

# A table written by wrdata with a header line: a dict of name -> values, the first
# column under the name "scale" whatever its header calls it
proc modelfig::read_table {path} {
  if {![file readable $path]} { fail "no waveform file $path" }
  set channel [open $path r]
  set names [regexp -all -inline {\S+} [gets $channel]]
  if {[llength $names] < 2} {
    close $channel
    fail "$path: the first line names no columns"
  }
  set width [llength $names]
  set columns [lrepeat $width {}]
  set number 1
  set previous -Inf
  while {[gets $channel line] >= 0} {
    incr number
    if {[string trim $line] eq ""} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
      close $channel
      fail "$path:$number: [llength $fields] fields where the header names $width"
    }
    foreach field $fields {
      if {![string is double -strict $field]} {
        close $channel
        fail "$path:$number: '$field' is not a number"
      }
    }
    if {[lindex $fields 0] < $previous} {
      close $channel
      fail "$path:$number: the first column goes backwards"
    }
    set previous [lindex $fields 0]
    for {set i 0} {$i < $width} {incr i} { lset columns $i end+1 [lindex $fields $i] }
  }
  close $channel
  if {[llength [lindex $columns 0]] < 2} { fail "$path holds fewer than two rows" }
  set table [dict create scale [lindex $columns 0]]
  foreach name [lrange $names 1 end] column [lrange $columns 1 end] {
    dict set table [string tolower $name] $column
  }
  return $table
}

proc modelfig::vector {table name} {
  if {![dict exists $table $name]} { fail "the waveforms have no vector $name" }
  dict get $table $name
}

# Value at t, interpolated
proc modelfig::value_at {times values t} {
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
  if {$t1 == $t0} { return [lindex $values $high] }
  set v0 [lindex $values $low]
  expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# First time in [from, to) at which a vector crosses level in the given direction (rise
# or fall), interpolated; what names the crossing in the error when there is none
proc modelfig::crossing {table name level direction from to what} {
  set times [dict get $table scale]
  set values [vector $table $name]
  set previous_time ""
  foreach t $times v $values {
    if {$previous_time ne "" && $t > $from} {
      set crossed [expr {$direction eq "rise" ? ($previous_value < $level && $v >= $level)
                                              : ($previous_value > $level && $v <= $level)}]
      if {$crossed} {
        set at [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
        if {$at >= $from && $at < $to} { return $at }
      }
    }
    if {$t >= $to} break
    set previous_time $t
    set previous_value $v
  }
  fail "$what: $name never [expr {$direction eq "rise" ? "rises" : "falls"}] through [format %.4g $level] V within its phase"
}

# The last of several crossings: a list of {name direction}, each at half the supply
proc modelfig::last {table signals vdd from to what} {
  set latest -Inf
  foreach signal $signals {
    lassign $signal name direction
    set latest [expr {max($latest, [crossing $table $name [expr {$vdd / 2.0}] $direction $from $to $what])}]
  }
  return $latest
}

# Detector: the level of BL15 at which RD15 falls through half the supply in a DC sweep
# of BL15 from ground up
proc modelfig::detector {table vdd} {
  set what "detector bench at $vdd V"
  set rd [vector $table v(rd15)]
  if {[lindex $rd 0] < 0.9 * $vdd} { fail "$what: RD15 is not high with BL15 at ground" }
  set sweep [vector $table v(bl15)]
  set fall [crossing [dict create scale $sweep v(rd15) $rd] v(rd15) [expr {$vdd / 2.0}] fall -Inf Inf $what]
  if {$fall <= 0 || $fall >= $vdd} { fail "$what: trip at $fall V, outside the supply" }
  return $fall
}

# Array bench: on each plateau of the schedule, with the detector trips by supply
proc modelfig::array {table schedule trips} {
  set result {}
  dict for {vdd s} $schedule {
    if {![dict exists $trips $vdd]} { fail "no detector trip at $vdd V" }
    set vr [dict get $trips $vdd]
    set half [expr {$vdd / 2.0}]
    set what "array bench at $vdd V"
    set ns 1e9
    foreach key {start drive sink precharge read close reprecharge end itest lag} { set $key [dict get $s $key] }
    set prestop [expr {$read - $lag}]

    # drive: WE up, BL15 through the trip, every column's driven side resolved
    set t_we [crossing $table v(we) $half rise $start $precharge "$what, drive"]
    set t_high [crossing $table v(bl15) [expr {0.8 * $vdd}] fall $t_we $precharge "$what, drive"]
    set t_trip [crossing $table v(bl15) $vr fall $t_high $precharge "$what, drive"]
    set t_done [last $table {{v(pdone) fall} {v(quiet) fall} {v(allb) fall} {v(wok) rise}} $vdd $t_we $precharge "$what, drive"]

    # capacitance: the sink's time from 0.9 VDD to the trip on BLB15
    set t_from [crossing $table v(blb15) [expr {0.9 * $vdd}] fall $sink $precharge "$what, sink"]
    set t_to [crossing $table v(blb15) $vr fall $t_from $precharge "$what, sink"]
    set cbl [expr {$itest * ($t_to - $t_from) / (0.9 * $vdd - $vr)}]

    # precharge from ground
    set t_pren [crossing $table v(pren) $half fall $precharge $prestop "$what, precharge"]
    set t_low [crossing $table v(bl15) [expr {0.2 * $vdd}] rise $t_pren $prestop "$what, precharge"]
    set t_mid [crossing $table v(bl15) [expr {0.5 * $vdd}] rise $t_low $prestop "$what, precharge"]
    set t_pdone [crossing $table v(pdone) $half rise $t_pren $prestop "$what, precharge"]
    set t_quiet [last $table {{v(pdone) rise} {v(allb) rise} {v(quiet) rise}} $vdd $t_pren $prestop "$what, precharge"]
    set vpdone [value_at [dict get $table scale] [vector $table v(bl15)] $t_pdone]

    # read: the wordline, BL15 through the trip, ALLB and PDONE down, the wordline up at the
    # far end (WLUP up and WLDN down)
    set t_wlen [crossing $table v(wlen) $half rise $read $close "$what, read"]
    set r_high [crossing $table v(bl15) [expr {0.8 * $vdd}] fall $t_wlen $close "$what, read"]
    set r_trip [crossing $table v(bl15) $vr fall $r_high $close "$what, read"]
    set r_allb [crossing $table v(allb) $half fall $t_wlen $close "$what, read"]
    set r_pdone [crossing $table v(pdone) $half fall $t_wlen $close "$what, read"]
    set r_wlup [last $table {{v(wlup) rise} {v(wldn) fall}} $vdd $t_wlen $close "$what, read"]
    if {$r_allb < $r_trip} { fail "$what, read: ALLB fell before BL15 reached the detector trip" }

    # close: the wordline down at the far end (WLDN up and WLUP down)
    set c_wlen [crossing $table v(wlen) $half fall $close $reprecharge "$what, close"]
    set c_wldn [last $table {{v(wldn) rise} {v(wlup) fall}} $vdd $c_wlen $reprecharge "$what, close"]

    # precharge from the read's level
    set p_pren [crossing $table v(pren) $half fall $reprecharge $end "$what, return precharge"]
    set p_done [last $table {{v(pdone) rise} {v(allb) rise} {v(quiet) rise}} $vdd $p_pren $end "$what, return precharge"]
    set vstart [value_at [dict get $table scale] [vector $table v(bl15)] $p_pren]

    dict set result $vdd [dict create \
      drive [expr {($t_trip - $t_we) * $ns}] \
      drive_done [expr {($t_done - $t_we) * $ns}] \
      cbl [expr {$cbl * 1e15}] \
      idrive [expr {$cbl * (0.8 * $vdd - $vr) / ($t_trip - $t_high) * 1e6}] \
      pre0 [expr {($t_quiet - $t_pren) * $ns}] \
      vpdone $vpdone \
      ipre [expr {$cbl * 0.3 * $vdd / ($t_mid - $t_low) * 1e6}] \
      row [expr {($r_trip - $t_wlen) * $ns}] \
      icell [expr {$cbl * (0.8 * $vdd - $vr) / ($r_trip - $r_high) * 1e6}] \
      tree [expr {($r_allb - $r_trip) * $ns}] \
      pdone_read [expr {($r_pdone - $t_wlen) * $ns}] \
      wlup [expr {($r_wlup - $t_wlen) * $ns}] \
      wldn [expr {($c_wldn - $c_wlen) * $ns}] \
      pre_read [expr {($p_done - $p_pren) * $ns}] \
      vpre_start $vstart]
  }
  return $result
}

# Controller bench: each figure is a delay from the last of its triggers to its answer,
# both at half the supply, inside the step of the handshake that raises them
namespace eval modelfig {
  variable ctrl_figures {
    request  0 {{v(rr) rise}} {v(wlen) rise}
    ack      3 {{v(allb) fall}} {v(ra) rise}
    close    3 {{v(allb) fall}} {v(wlen) fall}
    pre_on   5 {{v(wldn) rise} {v(wlup) fall}} {v(pren) fall}
    release  6 {{v(pdone) rise} {v(quiet) rise} {v(allb) rise}} {v(ra) fall}
    wstart   7 {{v(wr) rise}} {v(we) rise}
    pulse_on 8 {{v(pdone) fall} {v(quiet) fall} {v(allb) fall} {v(wok) rise}} {v(wlen) rise}
    pulse_off 9 {{v(wlup) rise} {v(wldn) fall}} {v(wlen) fall}
    wpre_on 10 {{v(wldn) rise} {v(wlup) fall}} {v(pren) fall}
    readback 11 {{v(pdone) rise} {v(quiet) rise} {v(allb) rise}} {v(wlen) rise}
    wack    13 {{v(pdone) fall} {v(quiet) fall} {v(allb) fall} {v(wok) rise}} {v(wa) rise}
    wclose  13 {{v(pdone) fall} {v(quiet) fall} {v(allb) fall} {v(wok) rise}} {v(wlen) fall}
    wpre_end 15 {{v(wldn) rise} {v(wlup) fall}} {v(pren) fall}
    wrelease 16 {{v(pdone) rise} {v(quiet) rise} {v(allb) rise}} {v(wa) fall}
  }
}

proc modelfig::ctrl {table schedule} {
  variable ctrl_figures
  set result {}
  dict for {vdd s} $schedule {
    set steps [dict get $s steps]
    set bounds [concat $steps [list [dict get $s end]]]
    dict set result $vdd {}
    foreach {name index triggers answer} $ctrl_figures {
      if {$index >= [llength $steps]} { fail "controller bench at $vdd V: no step $index" }
      set from [lindex $bounds $index]
      set to [lindex $bounds $index+1]
      set what "controller bench at $vdd V, $name"
      set t0 [last $table $triggers $vdd $from $to $what]
      lassign $answer signal direction
      set t1 [crossing $table $signal [expr {$vdd / 2.0}] $direction $t0 $to $what]
      dict set result $vdd $name [expr {($t1 - $t0) * 1e9}]
    }
  }
  return $result
}
