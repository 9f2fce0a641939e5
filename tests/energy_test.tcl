# Energy breakdown tests

source [file join [file dirname [info script]] .. benches energy.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder energy]
set cases [file join [file dirname [info script]] cases]
set vdd 1.2
set pj 1e-12

# Time grid of 5 ps over 40 ns
set times {}
for {set k 0} {$k <= 8000} {incr k} { lappend times [expr {$k * 5e-12}] }

# Piecewise-linear vector on the grid from {time value} points
proc pwl {points} {
  set xs [lmap p $points {lindex $p 0}]
  set ys [lmap p $points {lindex $p 1}]
  lmap t $::times { figures::value_at $xs $ys $t }
}

# A logic level with 100 ps edges at the given times, starting low
proc level {edges} {
  set points {{0 0}}
  set state 0
  foreach t $edges {
    lappend points [list $t [expr {$state * $::vdd}]]
    set state [expr {1 - $state}]
    lappend points [list [expr {$t + 100e-12}] [expr {$state * $::vdd}]]
  }
  lappend points [list 1 [expr {$state * $::vdd}]]
  pwl $points
}

# Triangles of the given peak (A) and base (s) at the given centres: charge peak * base / 2
proc spikes {peak base centres} {
  set points {{0 0}}
  foreach c $centres {
    lappend points [list [expr {$c - $base / 2}] 0] [list $c $peak] [list [expr {$c + $base / 2}] 0]
  }
  lappend points {1 0}
  pwl $points
}

proc constant {value} { lrepeat [llength $::times] $value }
proc add {args} {
  set out [lindex $args 0]
  foreach other [lrange $args 1 end] { set out [lmap a $out b $other {expr {$a + $b}}] }
  return $out
}
proc scale {values factor} { lmap v $values {expr {$v * $factor}} }

# One write from WR+ at 5 ns to WA- at 35 ns, the controller's edges at
#   PRE- 6, WE+ 7, WLEN+ 10, PRE+ 14, PRE- 18, WLEN+ 20, PRE+ 26 ns
# so the phases are drive 5-10, wordline pulse 10-14, precharge 14-18, read-back 18-26 and
# return precharge 26-35 ns (edges at half the supply, 50 ps after each listed time).
# Currents:
#   output latches: 100 uA throughout (all floor)
#   controller: 50 fC triangles (1 mA, 100 ps) at 8, 16, 22 and 30 ns (no floor)
#   array (VDD, inside the core): 200 fC (2 mA, 200 ps) at 12 ns
#   precharge row (VDDP, inside the core): 100 fC (1 mA, 200 ps) at 15 ns
#   header: 10 uA of its own besides what it passes to VDDP
proc write_dump {} {
  set dump [dict create time $::times]
  dict set dump wr [level {4.95e-9 37e-9}]
  dict set dump wa [level {30e-9 34.95e-9}]
  dict set dump pren [level {5.95e-9 13.95e-9 17.95e-9 25.95e-9}]
  dict set dump wlen [level {9.95e-9 12e-9 19.95e-9 27e-9}]
  dict set dump we [level {6.95e-9 13e-9}]
  dict set dump vdd [constant $::vdd]
  set outlatch [constant 100e-6]
  set ctrl [spikes 1e-3 100e-12 {8e-9 16e-9 22e-9 30e-9}]
  set array [spikes 2e-3 200e-12 {12e-9}]
  set prerow [spikes 1e-3 200e-12 {15e-9}]
  set wlsense [constant 0.0]
  set header [add $outlatch $ctrl $prerow $wlsense [constant 10e-6]]
  set seq [constant 0.0]
  dict set dump i_vddp_xoutlatch $outlatch
  dict set dump i_vddp_xctrl $ctrl
  dict set dump i_vdd_xcore_xarray $array
  dict set dump i_vdd_xcore $array
  dict set dump i_vddp_xcore_xprerow $prerow
  dict set dump i_vddp_xcore_xwlsense $wlsense
  dict set dump i_vddp_xcore [add $prerow $wlsense]
  dict set dump i_vdd_xheader $header
  dict set dump i_vdd_xseq $seq
  dict set dump ivdd [scale [add $header $array $seq] -1]
  return $dump
}

set operations {{write 4 43690 1}}

proc row {result label} { lmap e [dict get $result blocks $label] {expr {$e / $::pj}} }
proc floor_row {result label} { lmap e [dict get $result floors $label] {expr {$e / $::pj}} }
proc near_list {got want tolerance} {
  if {[llength $got] != [llength $want]} { error "got [llength $got] values, want [llength $want]" }
  foreach g $got w $want { near $g $w $tolerance }
}

# Phase edges and lengths from the controller's signals
check phases_known {
  set dump [write_dump]
  lassign [lindex [energy::flip_windows $dump $::operations $::vdd] 0] index from to
  set edges [energy::phase_edges $dump $::vdd $from $to]
  near_list [lmap t $edges {expr {$t * 1e9}}] {5 10 14 18 26 35} 0.01
}

# Each block's energy by phase: 1.2 V times its charge in each phase
check blocks_known {
  lassign [energy::analyse [write_dump] $::operations $::vdd] results worst
  set result [lindex $results $worst]
  # 100 uA x 1.2 V = 0.12 pJ/ns over 5, 4, 4, 8 and 9 ns
  near_list [row $result "output latches and detectors"] {0.60 0.48 0.48 0.96 1.08} 0.005
  # 50 fC x 1.2 V = 0.06 pJ in drive, precharge, read-back and return
  near_list [row $result controller] {0.06 0 0.06 0.06 0.06} 0.002
  near_list [row $result array] {0 0.24 0 0 0} 0.002
  near_list [row $result "precharge row"] {0 0 0.12 0 0} 0.002
  near_list [row $result "header and decap"] {0.06 0.048 0.048 0.096 0.108} 0.002
  near [expr {[dict get $result total] / $::pj}] [expr {3.6 + 0.24 + 0.24 + 0.12 + 0.36}] 0.01
}

# The floor: all of a steady current, none of short spikes
check floor_known {
  lassign [energy::analyse [write_dump] $::operations $::vdd] results worst
  set result [lindex $results $worst]
  near_list [floor_row $result "output latches and detectors"] {0.60 0.48 0.48 0.96 1.08} 0.005
  near_list [floor_row $result controller] {0 0 0 0 0} 0.001
  near_list [floor_row $result array] {0 0 0 0 0} 0.001
  if {[dict exists $result floors "header and decap"]} { error "the header's row has a floor" }
}

# The floor at the supply pin: the latches' 100 uA and the header's own 10 uA
check pin_floor_known {
  lassign [energy::analyse [write_dump] $::operations $::vdd] results worst
  set result [lindex $results $worst]
  near_list [lmap e [dict get $result pin_floor] {expr {$e / $::pj}}] {0.66 0.528 0.528 1.056 1.188} 0.005
}

# A dip narrower than the window is no floor either
check floor_dip {
  set step 2e-12
  set values {}
  for {set k 0} {$k < 3000} {incr k} {
    set t [expr {$k * $step}]
    lappend values [expr {($t > 2e-9 && $t < 2.2e-9) ? -1.0 : 0.5}]
  }
  set floor [energy::floor_of $values $step 0.5e-9]
  set grid [lmap k [lsearch -all $values *] {expr {$k * $step}}]
  near [figures::integral $grid $floor 0 5.998e-9] [expr {0.5 * 5.998e-9}] 0.01e-9
}

# A plateau longer than the window is floor; one shorter is not
check floor_window {
  set step 2e-12
  set values {}
  for {set k 0} {$k < 3000} {incr k} {
    set t [expr {$k * $step}]
    lappend values [expr {($t > 1e-9 && $t < 2.5e-9) ? 1.0 : (($t > 4e-9 && $t < 4.6e-9) ? 1.0 : 0.0)}]
  }
  set floor [energy::floor_of $values $step 1e-9]
  set grid [lmap k [lsearch -all $values *] {expr {$k * $step}}]
  near [figures::integral $grid $floor 0 3e-9] 1.5e-9 0.02e-9
  near [lindex $floor [expr {int(1.75e-9 / $step)}]] 1.0 1e-12
  near [figures::integral $grid $floor 3e-9 5.998e-9] 0 1e-15
}

# Sliding least and greatest values
check slide_known {
  equal [energy::slide {3 1 4 1 5 9 2 6} 1 min] {1 1 1 1 1 2 2 2}
  equal [energy::slide {3 1 4 1 5 9 2 6} 1 max] {3 4 4 5 9 9 9 6}
}

# Energies doubled with the supply current, so a lost factor of 2 shows
check double_current {
  set dump [write_dump]
  foreach name [dict keys $dump i*] { dict set dump $name [scale [dict get $dump $name] 2] }
  lassign [energy::analyse $dump $::operations $::vdd] results worst
  near [expr {[dict get [lindex $results $worst] total] / $::pj}] 9.12 0.02
}

# The dearest of two writes, in both orders: a second window whose controller spikes are
# three times larger, placed first and then second
proc two_writes {big_first} {
  set shift 40e-9
  set base [write_dump]
  set dump [dict create]
  set later [lmap t $::times {expr {$t + $shift}}]
  dict set dump time [concat $::times [lrange $later 1 end]]
  dict for {name values} $base {
    if {$name eq "time"} continue
    set first $values
    set second $values
    if {$name in {i_vddp_xctrl i_vdd_xheader ivdd}} {
      set extra [scale [spikes 1e-3 100e-12 {8e-9 16e-9 22e-9 30e-9}] [expr {$name eq "ivdd" ? -2 : 2}]]
      if {$big_first} { set first [add $first $extra] } else { set second [add $second $extra] }
    }
    if {$name in {wr wa pren wlen we}} {
      # the first window's levels must end low to start the second alike
      set first [lmap t $::times v $values {expr {$t > 36e-9 ? 0.0 : $v}}]
      set second [lmap t $::times v $values {expr {$t > 36e-9 ? 0.0 : $v}}]
    }
    dict set dump $name [concat $first [lrange $second 1 end]]
  }
  return $dump
}

foreach {name big_first want} {dearest_first 1 1 dearest_second 0 2} {
  check $name {
    lassign [energy::analyse [two_writes $big_first] {{write 4 43690 1} {write 5 21845 1}} $::vdd] results worst
    equal [dict get [lindex $results $worst] write] $want
    near [expr {[dict get [lindex $results $worst] total] / $::pj}] [expr {4.56 + 0.48}] 0.02
    near [expr {[dict get [lindex $results [expr {1 - $worst}]] total] / $::pj}] 4.56 0.02
  }
}

# Swapped or inverted controller signals are refused, never read as other phases
check swapped_edges {
  set dump [write_dump]
  set pren [dict get $dump pren]
  dict set dump pren [dict get $dump wlen]
  dict set dump wlen $pren
  fails { energy::analyse $dump $::operations $::vdd } "energy: *"
}

check inverted_precharge {
  set dump [write_dump]
  dict set dump pren [lmap v [dict get $dump pren] {expr {$::vdd - $v}}]
  fails { energy::analyse $dump $::operations $::vdd } "energy: *"
}

# A retry has a third precharge and is refused
check retry_refused {
  set dump [write_dump]
  dict set dump pren [level {5.95e-9 13.95e-9 17.95e-9 25.95e-9 27.95e-9 29e-9}]
  fails { energy::analyse $dump $::operations $::vdd } "energy: *PRE-*"
}

# Sources that do not account for the whole supply are refused
check supply_unaccounted {
  set dump [write_dump]
  dict set dump ivdd [add [dict get $dump ivdd] [constant -50e-6]]
  fails { energy::analyse $dump $::operations $::vdd } "energy: the VDD sources carry*"
}

check split_unaccounted {
  set dump [write_dump]
  dict set dump i_vddp_xcore [add [dict get $dump i_vddp_xcore] [constant 20e-6]]
  fails { energy::analyse $dump $::operations $::vdd } "energy: xcore draws*"
}

check header_missing {
  set dump [write_dump]
  dict unset dump i_vdd_xheader
  fails { energy::analyse $dump $::operations $::vdd } "energy: *header*"
}

check current_name_garbled {
  set dump [write_dump]
  dict set dump i_vddq_xctrl [dict get $dump i_vddp_xctrl]
  fails { energy::analyse $dump $::operations $::vdd } "energy: cannot read the block current*"
}

check write_unfinished {
  set dump [write_dump]
  dict set dump wa [level {30e-9}]
  fails { energy::analyse $dump $::operations $::vdd } "energy: write 1 never completed"
}

check no_flipping_write {
  fails { energy::analyse [write_dump] {{write 4 43690 0}} $::vdd } "energy: *no write that flips*"
}

# Files: missing, garbled, and a short row
check dump_missing {
  fails { energy::report [file join $folder none.dat] [file join $cases energy_program.txt] 1.2 } "*no waveform file*"
}

check dump_garbled {
  fails { energy::report [file join $cases garbled.dat] [file join $cases energy_program.txt] 1.2 } "*not a number*"
}

check dump_short_row {
  fails { energy::report [file join $cases short_row.dat] [file join $cases energy_program.txt] 1.2 } "*fields where the header names*"
}

check program_missing {
  fails { energy::main [list table [file join $cases energy_short.dat] [file join $folder none.txt] 1.2] } "*no program file*"
}

check supply_garbled {
  fails { energy::main [list table [file join $cases energy_short.dat] [file join $cases energy_program.txt] 1.2V] } "*not a supply voltage*"
}

# The netlist: every instance fed through its own source, the header's VDDP pin left on
# the net it makes, the core's blocks split inside it, includes read in place
check netlist_split {
  set out [file join $folder netlist]
  file delete -force $out
  energy::netlist [file join $cases energy_netlist] $out
  set channel [open [file join $out netlist.sp] r]
  set text [read $channel]
  close $channel
  foreach line {
    "xheader VDDP HW_EN HS_EN vdd_xheader VSS header"
    "vsupply_vdd_xheader vdd vdd_xheader 0"
    "xlogic A Y vddp_xlogic VSS logic"
    "vsupply_vddp_xlogic vddp vddp_xlogic 0"
    "xarray BL vdd_xarray VSS array"
    "vsupply_vdd_xarray vdd vdd_xarray 0"
    "xprerow BL vddp_xprerow VSS prerow"
  } {
    if {[string first $line $text] < 0} { error "no line '$line'" }
  }
  if {[string first {$ROOT} $text] >= 0} { error "\$ROOT left in the netlist" }
  if {[string first "leaf cell" $text] < 0} { error "the core's include was not read in" }
  set channel [open [file join $out save.sp] r]
  set saves [regexp -all -inline {\.save i\(\S+\)} [read $channel]]
  close $channel
  equal [llength $saves] 6
  foreach name {v.xw.vsupply_vdd_xheader v.xw.vsupply_vddp_xlogic v.xw.vsupply_vdd_xcore
                v.xw.vsupply_vddp_xcore v.xw.xcore.vsupply_vdd_xarray v.xw.xcore.vsupply_vddp_xprerow} {
    if {[lsearch $saves ".save i($name)"] < 0} { error "no source $name saved" }
  }
}

# The project's own netlist: every instance of the macro, and of its core, has a source
check netlist_project {
  set root [file normalize [file join [file dirname [info script]] ..]]
  set out [file join $folder project]
  file delete -force $out
  energy::netlist $root $out
  set channel [open [file join $out save.sp] r]
  set saves [read $channel]
  close $channel
  foreach {cell prefix} {wattsi v.xw. core v.xw.xcore.} {
    set channel [open [file join $root cells $cell.sp] r]
    set text [read $channel]
    close $channel
    regexp "\\.subckt $cell .*?\n\\.ends" $text body
    set instances [regexp -all -inline -line {^x\S+} [string tolower $body]]
    if {[llength $instances] < 3} { error "$cell: [llength $instances] instances read" }
    foreach instance $instances {
      set fed 0
      foreach net {vdd vddp} {
        if {[string first "i(${prefix}vsupply_${net}_$instance)" $saves] >= 0} { set fed 1 }
      }
      if {!$fed} { error "$cell: no source for $instance" }
    }
  }
}

check netlist_include_missing {
  fails { energy::netlist [file join $cases energy_netlist_broken] [file join $folder broken] } "energy: no netlist *"
}

# A copy of the two-block macro with one edit, in a scratch folder
proc edited_macro {name from to} {
  set root [file join $::folder $name]
  file delete -force $root
  file mkdir [file join $root cells]
  foreach file [glob [file join $::cases energy_netlist cells *.sp]] {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open [file join $root cells [file tail $file]] w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
  }
  return $root
}

check netlist_no_header {
  set root [edited_macro noheader "xheader VDDP" "xpower VDDP"]
  fails { energy::netlist $root [file join $root out] } "energy: wattsi has no instance xheader"
}

check netlist_underscore {
  set root [edited_macro underscore "xlogic A" "x_logic A"]
  fails { energy::netlist $root [file join $root out] } "energy: *underscore*"
}

check netlist_parameters {
  set root [edited_macro parameters "VSS logic" "VSS logic w=1u"]
  fails { energy::netlist $root [file join $root out] } "energy: *parameters*"
}
