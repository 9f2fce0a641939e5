# Review run table
#
#   tclsh benches/review_runs.tcl BENCH OUT PROGRAM
#   tclsh benches/review_runs.tcl -lines BENCH OUT PROGRAM
#
# OUT is the folder of a `signoff sim ... --out OUT` run of a whole-macro bench. Each of its
# runs (OUT/spec/BENCH/POINT/) is read from its ngspice log and its waveforms, through
# benches/figures.tcl, also where ngspice stopped early. Prints one Markdown row a run and the
# worst of each figure with the run that gave it; with -lines, the one run's figures as
# `name = value`. Exits 1 on no run, a run without its log or deck, or a garbled figure; a
# run that stopped is a result and is printed as such.

namespace eval review {}

set review::figures_script [file join [file dirname [file normalize [info script]]] figures.tcl]

# figure, the worse direction (min or max) and a figure of the same run printed beside it
set review::order {
  read {
    {t_access_ns max {}} {margin_mv min margin_column} {untripped_columns max {}}
    {read_bit_errors max {}} {unanswered_reads max {}} {bl15_at_pdone_v min {}}
    {bl15_at_re_v min {}}
  }
  write {
    {t_write_ns max {}} {bit_errors max {}} {bits_read min {}} {drive_pulses max writes}
    {unanswered_writes max {}} {wl_precharge_overlap_ps max {}} {wl_we_overlap_ps max {}}
    {e_write_pj max {}}
  }
}
dict set review::order directed [dict get $review::order write]

# the procedure of benches/figures.tcl that a bench's post runs, where it has another name
set review::procedure {directed write}

proc review::fail {message} {
  return -code error -errorcode REVIEW "review_runs: $message"
}

proc review::slurp {path} {
  if {![file readable $path]} { fail "no file $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# A run folder's name: CORNER, then _temp_T, _vdd_V and _sample_N where set
proc review::point {name} {
  if {![regexp {^([A-Za-z0-9-]+?)(?:_temp_([-0-9.eE+]+))?(?:_vdd_([0-9.eE+]+))?(?:_sample_([0-9]+))?$} \
          $name - corner temp vdd sample]} {
    fail "cannot read the run folder name '$name'"
  }
  dict create corner $corner temp $temp vdd $vdd sample [expr {$sample eq "" ? 0 : $sample}]
}

# The supply of a run, from the first .param vdd of its deck
proc review::deck_vdd {text} {
  if {![regexp -line {^\.param vdd=(\S+)\s*$} $text - vdd] || ![string is double -strict $vdd] || $vdd <= 0} {
    fail "the deck sets no supply (.param vdd=)"
  }
  return $vdd
}

# How a run ended, from its ngspice log: completed (0 or 1), the time at which ngspice
# stopped (s, empty if it did not), the analysis time (s, empty if not printed) and a note
proc review::status {text} {
  set seconds ""
  regexp {Total analysis time \(seconds\) = ([-+0-9.eE]+)} $text - seconds
  if {[regexp -nocase {timestep too small; time = ([-+0-9.eE]+)} $text - stop]} {
    return [list 0 $stop $seconds "timestep too small at [format %.4g [expr {$stop * 1e9}]] ns"]
  }
  if {[regexp -nocase -line {simulation\(s\) aborted|^Error\M.*$} $text line]} {
    return [list 0 "" $seconds "ngspice: $line"]
  }
  if {$seconds eq ""} {
    return [list 0 "" "" "the log has no end: the run was stopped from outside, or is still running"]
  }
  list 1 "" $seconds ""
}

# The figures that benches/figures.tcl printed: a dict, and its other lines (its error)
proc review::parse_figures {text} {
  set figures [dict create]
  set other {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line - name value]} {
      if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$name = '$value' is not a number"
      }
      if {[dict exists $figures $name]} { fail "$name is printed twice" }
      dict set figures $name $value
    } else {
      lappend other [string map {{figures: } {}} $line]
    }
  }
  list $figures [join $other "; "]
}

# Writes and reads in a program file
proc review::count_operations {text kind} {
  llength [regexp -all -inline -line "^$kind\\s" $text]
}

# One run: a dict of its point, status and figures
proc review::run {bench folder program} {
  set name [file tail $folder]
  set run [point $name]
  dict set run name $name
  set log [file join $folder run.log]
  if {![file readable $log]} { fail "$name: no ngspice log (run.log); the run was not made" }
  lassign [status [slurp $log]] completed stop seconds ended
  set notes [lsearch -all -inline -not -exact [list $ended] {}]
  set vdd [deck_vdd [slurp [file join $folder run.sp]]]
  dict set run vdd $vdd
  set figures [dict create completed $completed]
  if {$seconds ne ""} { dict set figures analysis_s $seconds }
  set waveforms [file join $folder $bench.dat]
  if {[file readable $waveforms]} {
    set procedure $bench
    if {[dict exists $::review::procedure $bench]} { set procedure [dict get $::review::procedure $bench] }
    if {[catch {exec tclsh $::review::figures_script $procedure $waveforms $program $vdd 2>@1} output]} {
      regsub {\n?child process exited abnormally$} $output {} output
    }
    lassign [parse_figures $output] printed error
    set figures [dict merge $figures $printed]
    if {$error ne ""} { lappend notes "figures: $error" }
  } else {
    lappend notes "no waveforms"
  }
  if {$bench in {write directed}} {
    dict set figures writes [count_operations [slurp $program] write]
  }
  dict set run figures $figures
  dict set run note [join $notes "; "]
  return $run
}

# The worst value of a figure over runs, and the run that gave it: {value name} or {}.
# A tie keeps the first run.
proc review::worst {runs figure direction} {
  if {$direction ni {min max}} { fail "unknown direction '$direction'" }
  set best {}
  foreach run $runs {
    if {![dict exists $run figures $figure]} continue
    set value [dict get $run figures $figure]
    if {$best eq "" || ($direction eq "min" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
      set best [list $value [dict get $run name]]
    }
  }
  return $best
}

# Every run folder under OUT/spec/BENCH, nominal first, then by sample
proc review::runs {bench out program} {
  set top [file join $out spec $bench]
  set folders [glob -nocomplain -type d -directory $top *]
  if {[llength $folders] == 0} { fail "no run under $top" }
  set runs [lmap folder $folders { run $bench $folder $program }]
  lsort -command {apply {{a b} {
    set order [string compare [dict get $a corner] [dict get $b corner]]
    if {$order == 0} { set order [expr {[dict get $a sample] - [dict get $b sample]}] }
    if {$order == 0} { set order [string compare [dict get $a name] [dict get $b name]] }
    return $order
  }}} $runs
}

proc review::show {value} {
  if {$value eq ""} { return - }
  if {[string is integer -strict $value]} { return $value }
  format %.5g $value
}

proc review::table {bench runs {channel stdout}} {
  if {![dict exists $::review::order $bench]} { fail "no bench named $bench" }
  set order [dict get $::review::order $bench]
  set names [list completed analysis_s]
  foreach entry $order {
    lappend names [lindex $entry 0]
    if {[lindex $entry 2] ne ""} { lappend names [lindex $entry 2] }
  }
  puts $channel "| run | [join $names { | }] | note |"
  puts $channel "|---|[string repeat ---| [llength $names]]---|"
  foreach run $runs {
    set cells [lmap name $names {
      show [expr {[dict exists $run figures $name] ? [dict get $run figures $name] : ""}]
    }]
    puts $channel "| [dict get $run name] | [join $cells { | }] | [dict get $run note] |"
  }
  puts $channel ""
  set done [llength [lsearch -all -exact [lmap run $runs { dict get $run figures completed }] 1]]
  puts $channel "$done of [llength $runs] runs completed"
  foreach entry $order {
    lassign $entry figure direction beside
    set found [worst $runs $figure $direction]
    if {$found eq ""} {
      puts $channel "worst $figure: none"
      continue
    }
    lassign $found value name
    set text "worst $figure = [show $value] ($name"
    if {$beside ne ""} {
      set run [lsearch -inline -index 1 -exact [lmap run $runs { list $run [dict get $run name] }] $name]
      set figures [dict get [lindex $run 0] figures]
      if {[dict exists $figures $beside]} { append text ", $beside [show [dict get $figures $beside]]" }
    }
    puts $channel "$text)"
  }
}

proc review::main {arguments} {
  set lines 0
  if {[lindex $arguments 0] eq "-lines"} {
    set lines 1
    set arguments [lrange $arguments 1 end]
  }
  if {[llength $arguments] != 3} { fail "usage: tclsh benches/review_runs.tcl \[-lines\] BENCH OUT PROGRAM" }
  lassign $arguments bench out program
  if {![dict exists $::review::order $bench]} { fail "no bench named $bench" }
  if {![file readable $program]} { fail "no program file $program" }
  set runs [runs $bench $out $program]
  if {!$lines} {
    table $bench $runs
    return
  }
  if {[llength $runs] != 1} { fail "-lines takes one run, and $out holds [llength $runs]" }
  dict for {name value} [dict get [lindex $runs 0] figures] { puts "$name = $value" }
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {review::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
