# Model block benches
#
# Runs the model's block benches (model/benches/) at one corner over the supplies of the
# fit and writes their figures to FOLDER/blocks.txt, a line a figure: "VDD NAME VALUE".
# The array and controller benches step their supply from plateau to plateau within one
# run. Under signoff (the model bench) the corner, the models and the cells come from
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST; by hand from the corner's entry in
# signoff/wattsi.limits.toml and the schematics in cells/, with no extraction.
# Usage: tclsh model/blocks.tcl FOLDER [CORNER]

namespace eval blocks {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  # the three supplies of the agreement and one more, so that each law of three
  # parameters keeps a residual
  variable supplies {1.32 1.08 0.90 0.75}
  variable cells {core wdriver outlatch ctree ctrl decoder header iso}
  variable edge 100e-12
}

source [file join $blocks::root model figures.tcl]

proc blocks::fail {message} {
  return -code error -errorcode BLOCKS "blocks: $message"
}

proc blocks::slurp {path} {
  if {![file readable $path]} { fail "cannot read $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc blocks::spit {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# ---------------------------------------------------------------- corner, models, cells

# The corners of the locked limits, as a dict of name -> dict of keys
proc blocks::limits_corners {} {
  variable root
  set corners {}
  set current ""
  foreach line [split [slurp [file join $root signoff wattsi.limits.toml]] \n] {
    set line [string trim $line]
    if {$line eq {[[corner]]}} {
      if {$current ne ""} { dict set corners [dict get $current name] $current }
      set current [dict create res typ cap typ hbt typ]
      continue
    }
    if {[string match {\[*} $line]} {
      if {$current ne ""} { dict set corners [dict get $current name] $current }
      set current ""
      continue
    }
    if {$current ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
      dict set current $key $value
    }
  }
  if {$current ne ""} { dict set corners [dict get $current name] $current }
  return $corners
}

# The lines that load the kit's models at a corner, as signoff writes them
proc blocks::kit_header {corner} {
  global env
  set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
  set process [dict get $corner process]
  set diode [expr {$process in {ss ff} ? $process : "tt"}]
  set lines {}
  foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_[dict get $corner res] \
                            CAP cap_[dict get $corner cap] HBT hbt_[dict get $corner hbt] DIO dio_$diode] {
    lappend lines ".lib $models/corner$file.lib $section"
  }
  lappend lines ".include $models/sg13g2_bondpad.lib" ".option seed=1" ".temp [dict get $corner temp]"
  return [join $lines \n]\n
}

# A start-up file for ngspice outside signoff: the kit's own, naming the kit outright, and
# one thread
proc blocks::spiceinit {folder} {
  global env
  set kit [file join $env(PDK_ROOT) ihp-sg13g2]
  set text [slurp [file join $kit libs.tech ngspice .spiceinit]]
  set text [string map [list {$PDK_ROOT/$PDK} $kit {$PDK_ROOT} $env(PDK_ROOT)] $text]
  spit [file join $folder .spiceinit] "$text\nset num_threads=1\n"
  set env(SPICE_USERINIT_DIR) $folder
}

# Sets up the corner: returns a dict with name, temp, header (the models and temperature,
# without a supply) and netlist (a file of the cells)
proc blocks::setup {folder corner_name} {
  global env
  variable root
  variable cells
  file mkdir $folder
  if {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)]} {
    set header {}
    foreach line [split [slurp $env(SIGNOFF_HEADER)] \n] {
      if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} continue
      lappend header $line
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_TEMP} {
      if {![info exists env($name)]} { fail "$name is not set" }
    }
    return [dict create name $env(SIGNOFF_CORNER) temp $env(SIGNOFF_TEMP) \
      header [join $header \n]\n netlist [file normalize $env(SIGNOFF_NETLIST)]]
  }
  set corners [limits_corners]
  if {![dict exists $corners $corner_name]} { fail "no corner named $corner_name in signoff/wattsi.limits.toml" }
  set corner [dict get $corners $corner_name]
  spiceinit $folder
  set netlist [file join $folder cells.spice]
  spit $netlist [join [lmap cell $cells {format ".include %s" [file join $root cells $cell.sp]}] \n]\n
  dict create name $corner_name temp [dict get $corner temp] header [kit_header $corner] netlist $netlist
}

# The listed cells that the netlist holds flat (extracted): no instance in them names a
# subcircuit that the netlist defines
proc blocks::flat_cells {netlist} {
  variable cells
  set text [slurp $netlist]
  set defined {}
  set bodies {}
  set name ""
  foreach line [split [string map [list "\n+" " "] $text] \n] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $words 0] eq ".subckt"} {
      set name [lindex $words 1]
      lappend defined $name
      dict set bodies $name {}
    } elseif {[lindex $words 0] eq ".ends"} {
      set name ""
    } elseif {$name ne "" && [string match x* [lindex $words 0]]} {
      set model [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]
      dict lappend bodies $name $model
    } elseif {[string match .include* [lindex $words 0]]} {
      # a netlist of includes (the schematics by hand) is hierarchical
      return {}
    }
  }
  set flat {}
  foreach cell $cells {
    if {![dict exists $bodies $cell]} continue
    set nested 0
    foreach model [dict get $bodies $cell] { if {$model in $defined} { set nested 1 } }
    if {!$nested} { lappend flat $cell }
  }
  return $flat
}

# A probe or preload node xinst.x1.n inside a flat cell is xinst.x1_n, as signoff renames
# the nodes of a deck once its cell is extracted
proc blocks::flat_nodes {deck flat} {
  set joined [string map [list "\n+" " "] $deck]
  foreach cell $flat {
    foreach {-> instance} [regexp -all -inline -line -nocase "^(x\\S*)\[ \t\].*\[ \t\]$cell\$" $joined] {
      set pattern "(?i)(^|\[^\\w.\])([string map {. \\.} $instance]\\.)((?:x\[\\w\\\[\\\]\]*\\.)+)"
      set out ""
      while {[regexp -indices $pattern $deck all lead head tail]} {
        append out [string range $deck 0 [lindex $tail 0]-1]
        append out [string map {. _} [string range $deck {*}$tail]]
        set deck [string range $deck [lindex $tail 1]+1 end]
      }
      set deck $out$deck
    }
  }
  return $deck
}

# ---------------------------------------------------------------- stimulus

# Length of a bench phase at a supply: long enough for the slowest corner (ss, 0 C) on the
# extracted core, whose wordline falls at the far end about twice as slowly as the
# schematic's, with room to spare; the figures check that every answer came inside its phase
proc blocks::stretch {vdd} {
  expr {(1.08 / $vdd) * pow((1.08 - 0.45) / ($vdd - 0.45), 1.5)}
}

proc blocks::tphase {vdd} { expr {4.0e-9 * [stretch $vdd]} }
proc blocks::tstep {vdd} { expr {2.0e-9 * [stretch $vdd]} }

# The supply as a list of {time volts}: up from 0 V in 5 ns to the first plateau, then
# 3 ns between plateaus. Each plateau is {start end vdd}.
proc blocks::supply_points {plateaus} {
  set points {{0 0}}
  foreach plateau $plateaus {
    lassign $plateau start end vdd
    if {[llength $points] == 1} {
      lappend points [list 5e-9 $vdd]
    } else {
      lappend points [list [expr {$start - 1e-9}] $vdd]
    }
    lappend points [list $end $vdd]
  }
  return $points
}

proc blocks::interpolate {points t} {
  modelfig::value_at [lmap p $points {lindex $p 0}] [lmap p $points {lindex $p 1}] $t
}

# A PWL source at a logic level (0 or 1, with 100 ps edges at the event times) times the
# supply. events: a list of {time level}, in time order.
proc blocks::pwl {name node initial events supply} {
  variable edge
  set logic [list [list 0 $initial]]
  set level $initial
  foreach event $events {
    lassign $event t new
    if {$t <= [lindex $logic end 0]} { fail "$name: events out of order at $t" }
    lappend logic [list $t $level] [list [expr {$t + $edge}] $new]
    set level $new
  }
  set times {}
  foreach point [concat $logic $supply] { lappend times [lindex $point 0] }
  set words {}
  foreach t [lsort -real -unique $times] {
    set v [expr {[interpolate $logic $t] * [interpolate $supply $t]}]
    lappend words [format "%.6g %.6g" $t $v]
  }
  return "$name $node 0 pwl([join $words { }])"
}

# Array bench: on each plateau the drive with the capacitance sink, the precharge from
# ground, the read (with D at the complement of the word, as in the read bench), the
# wordline's close and the precharge from the read's level.
# Returns {stimulus schedule}; the schedule holds each plateau's event times by supply.
proc blocks::array_stimulus {supplies} {
  set plateaus {}
  set schedule {}
  set start 8e-9
  foreach vdd $supplies {
    set tp [tphase $vdd]
    set lag [expr {0.04 * $tp}]
    set end [expr {$start + 5 * $tp}]
    lappend plateaus [list $start $end $vdd]
    dict set schedule $vdd [dict create vdd $vdd lag $lag start $start \
      drive [expr {$start + $lag}] sink [expr {$start + 0.3 * $tp}] \
      precharge [expr {$start + $tp}] read [expr {$start + 2 * $tp}] \
      close [expr {$start + 3 * $tp}] reprecharge [expr {$start + 4 * $tp}] end $end \
      itest [expr {30e-6 * $vdd}]]
    set start [expr {$end + 4e-9}]
  }
  set supply [supply_points $plateaus]
  foreach name {pren we wlen sink deven dodd} { set events($name) {} }
  dict for {vdd s} $schedule {
    set lag [dict get $s lag]
    lappend events(pren) [list [dict get $s start] 1] [list [dict get $s precharge] 0] \
      [list [expr {[dict get $s read] - $lag}] 1] [list [dict get $s reprecharge] 0]
    lappend events(we) [list [dict get $s drive] 1] [list [expr {[dict get $s precharge] - $lag}] 0]
    lappend events(sink) [list [dict get $s sink] 1] [list [expr {[dict get $s precharge] - $lag}] 0]
    lappend events(wlen) [list [dict get $s read] 1] [list [dict get $s close] 0]
    lappend events(deven) [list [dict get $s precharge] 0] [list [dict get $s reprecharge] 1]
    lappend events(dodd) [list [dict get $s precharge] 1] [list [dict get $s reprecharge] 0]
  }
  set lines [list "* generated by model/blocks.tcl: supply plateaus of [join $supplies {, }] V"]
  lappend lines [pwl vdd vdd 1 {} $supply] [pwl vddp vddp 1 {} $supply] [pwl vone one 1 {} $supply]
  lappend lines [pwl vpren pren_s 0 $events(pren) $supply] [pwl vwe we_s 0 $events(we) $supply]
  lappend lines [pwl vwlen wlen_s 0 $events(wlen) $supply] [pwl vre re_s 0 $events(wlen) $supply]
  lappend lines [pwl vdeven deven 1 $events(deven) $supply] [pwl vdodd dodd 0 $events(dodd) $supply]
  lappend lines [pwl vtest testgate 0 $events(sink) {{0 1} {1 1}}]
  lappend lines ".param tstop=[format %.6g [lindex $plateaus end 1]]"
  lappend lines ".param tmax=[format %.6g [expr {[tphase [lindex [lsort -real $supplies] 0]] / 4}]]"
  list [join $lines \n]\n $schedule
}

# Controller bench: its inputs' levels in idle, and each step of a read and of a write as
# the handshakes of doc/ctrl.md give them. The read's D is the complement of its word, as in
# the read bench, so every column resolves on its other side and WBADB falls with ALLB.
namespace eval blocks {
  variable ctrl_idle {rr 0 wr 0 pdone 1 allb 1 quiet 1 wok 0 wbadb 1 wlup 0 wldn 1}
  variable ctrl_steps {
  {rr 1}
  {wlup 1 wldn 0}
  {pdone 0 quiet 0}
  {wbadb 0 allb 0}
  {rr 0}
  {wlup 0 wldn 1}
  {wbadb 1 pdone 1 quiet 1 allb 1}
  {wr 1}
  {pdone 0 quiet 0 allb 0 wok 1}
  {wlup 1 wldn 0}
  {wlup 0 wldn 1}
  {pdone 1 quiet 1 allb 1 wok 0}
  {wlup 1 wldn 0}
  {pdone 0 quiet 0 allb 0 wok 1}
  {wr 0}
  {wlup 0 wldn 1}
  {pdone 1 quiet 1 allb 1 wok 0}
  }
}

proc blocks::ctrl_stimulus {supplies} {
  variable ctrl_idle
  variable ctrl_steps
  set plateaus {}
  set schedule {}
  set start 10e-9
  set count [llength $ctrl_steps]
  foreach vdd $supplies {
    set ts [tstep $vdd]
    set end [expr {$start + ($count + 0.5) * $ts}]
    lappend plateaus [list $start $end $vdd]
    set steps {}
    for {set i 0} {$i < $count} {incr i} { lappend steps [expr {$start + ($i + 0.5) * $ts}] }
    dict set schedule $vdd [dict create vdd $vdd start $start end $end steps $steps]
    set start [expr {$end + 4e-9}]
  }
  set supply [supply_points $plateaus]
  dict for {name level} $ctrl_idle { set events($name) {} }
  dict for {vdd s} $schedule {
    foreach t [dict get $s steps] step $ctrl_steps {
      dict for {name level} $step { lappend events($name) [list $t $level] }
    }
  }
  set lines [list "* generated by model/blocks.tcl: supply plateaus of [join $supplies {, }] V"]
  lappend lines [pwl vdd vdd 1 {} $supply] [pwl vddp vddp 1 {} $supply]
  # INIT holds the controller reset until 8 ns, as the sequencer does until Ready
  lappend lines [pwl vinit init_s 1 {{8e-9 0}} $supply]
  dict for {name level} $ctrl_idle {
    lappend lines [pwl v$name ${name}_s $level $events($name) $supply]
  }
  lappend lines ".param tstop=[format %.6g [lindex $plateaus end 1]]"
  lappend lines ".param tmax=[format %.6g [expr {[tstep [lindex [lsort -real $supplies] 0]] / 4}]]"
  list [join $lines \n]\n $schedule
}

# Detector bench: one DC sweep of BL15 a supply, each written to its own file
proc blocks::detector_control {supplies} {
  set lines [list "* generated by model/blocks.tcl"]
  foreach vdd $supplies {
    foreach source {vddp vhigh vinit} { lappend lines "alter $source dc = $vdd" }
    lappend lines "dc vbl 0 $vdd [format %.6g [expr {$vdd / 200.0}]]"
    lappend lines "wrdata detector_$vdd.dat v(bl15) v(rd15)"
  }
  return [join $lines \n]\n
}

# ---------------------------------------------------------------- runs

# The deck of a bench at the corner: title, models, supply default, cells, the bench
proc blocks::compose {setup bench} {
  variable root
  set body [slurp [file join $root model benches $bench.sp]]
  set lines [split $body \n]
  set title [lindex $lines 0]
  set deck "$title\n[dict get $setup header].include [dict get $setup netlist]\n"
  append deck [join [lrange $lines 1 end] \n]
  flat_nodes $deck [flat_cells [dict get $setup netlist]]
}

# The cost of a run from its ngspice log: a dict of points, iterations and seconds, each
# the last that the log reports (a run that resumes reports its totals more than once); a
# run with no count has not reached its end
proc blocks::cost {text} {
  set cost [dict create points 0 iterations 0 seconds 0.0]
  foreach {key pattern} {points {Transient timepoints = (\d+)} iterations {Total iterations = (\d+)}
                         seconds {Total analysis time \(seconds\) = ([0-9.eE+-]+)}} {
    foreach {-> value} [regexp -all -inline $pattern $text] { dict set cost $key $value }
  }
  if {[dict get $cost iterations] == 0} { fail "no iteration count in the ngspice log" }
  return $cost
}

proc blocks::say_cost {what text} {
  set cost [cost $text]
  puts [format "cost: %s, %d time points, %d Newton iterations, %.0f CPU-s" $what \
    [dict get $cost points] [dict get $cost iterations] [dict get $cost seconds]]
}

# ngspice in the bench's own folder; any error, a stopped analysis or a missing output
# fails the run
proc blocks::ngspice {folder deck outputs} {
  set log [file join $folder ngspice.log]
  spit [file join $folder deck.sp] $deck
  set status [catch {exec ngspice -b [file join $folder deck.sp] > $log 2>@1} message]
  set text [slurp $log]
  set found [regexp -all -inline -line {^.*(?:Timestep too small|[Ee]rror|aborted|no such vector|singular matrix).*$} $text]
  if {[llength $found] > 0} {
    fail "ngspice in $folder: [string trim [lindex $found 0]]"
  }
  if {$status} { fail "ngspice in $folder ended with: $message" }
  foreach output $outputs {
    if {![file readable [file join $folder $output]]} { fail "ngspice in $folder wrote no $output" }
  }
  return $text
}

proc blocks::run_detector {setup folder supplies} {
  file mkdir $folder
  spit [file join $folder detector.ctl] [detector_control $supplies]
  set deck [string map [list ".include detector.ctl" ".include [file join $folder detector.ctl]"] [compose $setup detector]]
  set old [pwd]
  cd $folder
  try {
    set log [ngspice $folder $deck [lmap vdd $supplies {format detector_%s.dat $vdd}]]
    say_cost "detector bench at [dict get $setup name]" $log
  } finally {
    cd $old
  }
  set trips {}
  foreach vdd $supplies {
    dict set trips $vdd [modelfig::detector [modelfig::read_table [file join $folder detector_$vdd.dat]] $vdd]
  }
  return $trips
}

proc blocks::run_bench {setup folder supplies bench} {
  file mkdir $folder
  lassign [${bench}_stimulus $supplies] stimulus schedule
  spit [file join $folder stimulus.sp] $stimulus
  set deck [string map [list ".include stimulus.sp" ".include [file join $folder stimulus.sp]"] [compose $setup $bench]]
  set old [pwd]
  cd $folder
  try {
    set log [ngspice $folder $deck [list $bench.dat]]
  } finally {
    cd $old
  }
  say_cost "$bench bench at [dict get $setup name]" $log
  list [modelfig::read_table [file join $folder $bench.dat]] $schedule
}

# Every block bench at the corner; returns the figures as a dict of vdd -> name -> value
proc blocks::run {folder corner_name} {
  variable supplies
  set folder [file normalize $folder]
  set setup [setup $folder $corner_name]
  puts "blocks: corner [dict get $setup name], [dict get $setup temp] C, supplies [join $supplies {, }] V"

  puts "blocks: detector bench"
  set trips [run_detector $setup [file join $folder detector] $supplies]

  puts "blocks: array bench"
  lassign [run_bench $setup [file join $folder array] $supplies array] dump schedule
  set array [modelfig::array $dump $schedule $trips]

  puts "blocks: controller bench"
  lassign [run_bench $setup [file join $folder ctrl] $supplies ctrl] dump schedule
  set ctrl [modelfig::ctrl $dump $schedule]

  set figures {}
  foreach vdd $supplies {
    dict set figures $vdd [dict merge [dict create vr [dict get $trips $vdd]] \
      [dict get $array $vdd] [dict get $ctrl $vdd]]
  }
  write_figures [file join $folder blocks.txt] $figures [dict get $setup name]
  return $figures
}

proc blocks::write_figures {path figures corner} {
  set lines [list "# model block benches at $corner, written by model/blocks.tcl: VDD NAME VALUE" \
    "# times in ns, currents in uA, capacitance in fF, levels in V"]
  dict for {vdd names} $figures {
    dict for {name value} $names { lappend lines [format "%s %s %.6g" $vdd $name $value] }
  }
  spit $path [join $lines \n]\n
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh model/blocks.tcl FOLDER \[CORNER\]"
    exit 2
  }
  if {[catch {blocks::run [lindex $argv 0] [lindex $argv 1]} message]} {
    puts stderr $message
    exit 1
  }
}
