# Crossed-corner table
#
#   tclsh benches/crossed_table.tcl DIR CORNER...
#   tclsh benches/crossed_table.tcl -macro DIR CORNER...
#   tclsh benches/crossed_table.tcl -lines BENCH OUT PROGRAM
#
# Reads the figures ("name = number") of every run DIR/DECK/CORNER from its ngspice.log and,
# where there is one, its post.log, and prints one Markdown row a criterion with a column a
# corner, then each failure. Exits 1 if any criterion fails or any figure is missing. With
# -macro it judges the whole-macro read, write, wake and pd runs instead (make
# crossed-macro), whose post.log is written for every run that was made, also one that
# stopped, and prints how each run ended. With -lines it writes that post.log: the figures
# of the one run in OUT, a `signoff sim --out OUT` folder, and how the run ended.

namespace eval crossed {}

# the whole-macro runs are read through benches/review_runs.tcl
source [file join [file dirname [file normalize [info script]]] review_runs.tcl]

# block, figure, expression over DECK.FIGURE terms, comparison, limit; a row with no
# comparison is printed and judges nothing
set crossed::criteria {
  {bitcell {write margin, 1 ns pulse (mV), DR-5} {write_trip.write_margin_mv} >= 100}
  {bitcell {read SNM without mismatch (mV)} {snm.rsnm_mv} >= 100}
  {trips {PDONE trip less latch trip (mV), DR-3} {pdone_trip.pdone_trip_mv - trips.latch_trip_mv} > 0}
  {trips {latch trip less read-detector trip (mV), DR-3} {trips.latch_trip_mv - trips.detector_trip_mv} > 0}
  {trips {PDONE trip (fraction of VDD)} {pdone_trip.pdone_trip_frac} {} {}}
  {decoder {decode errors} {decoder_tt.decode_errors} == 0}
  {decoder {highest wordline while isolated (mV)} {decoder_tt.wl_iso_max_mv} <= 100}
  {decoder {WLEN to far-end wordline (ns)} {decoder_tt.t_wl_ns} {} {}}
  {wlsense {WLUP trip less WLDN trip (fraction of VDD)} {wlsense.wlup_trip_frac - wlsense.wldn_trip_frac} > 0}
  {wlsense {far-end wordline up to WLUP (ps)} {wlsense.t_wlup_ps} {} {}}
  {wlsense {far-end wordline down to WLDN (ps)} {wlsense.t_wldn_ps} {} {}}
  {header {weak-step inrush (mA)} {header_tt.i_inrush_ma} <= 1}
  {header {strong-step drop at the peak load (%)} {header_tt.drop_pct} <= 5}
  {header {leakage with VDDP at 0 V (nA)} {header_tt.i_header_leak_na} <= 300}
  {header {VDDP at the end of the weak step (V)} {header_tt.vddp_weak_end} {} {}}
  {iso {highest output while isolated (fraction of VDD)} {iso.q_iso_max_frac} <= 0.1}
  {iso {leakage while isolated (nA)} {iso.i_iso_leak_na} <= 100}
  {iso {outputs wrong after ISO falls} {iso.pass_errors} == 0}
  {iso {ISO to output low (ps)} {iso.t_iso_ps} {} {}}
  {wdriver {detector up before the wordline} {wdriver.drive_before_wordline} == 1}
  {wdriver {least GOOD through the pulse (fraction of VDD)} {wdriver.good_min_frac} >= 0.5}
  {wdriver {cells written (of 2)} {wdriver.cells_written} == 2}
  {wdriver {WE to GOOD (ps)} {wdriver.t_drive_ps} {} {}}
  {wdriver {highest driven bitline in the pulse (fraction of VDD)} {wdriver.bl_peak_frac} {} {}}
  {ctrl {bits read right (of 2)} {ctrl_tt.read1_bit + ctrl_tt.read2_bit} == 2}
  {ctrl {bits written right (of 2)} {1 - ctrl_tt.write0_cell + ctrl_tt.write1_cell} == 2}
  {ctrl {retries of the failing write} {ctrl_tt.retries} == 1}
  {ctrl {precharge on with the wordline up} {ctrl_tt.precharge_wordline_overlap} == 0}
  {ctrl {read, RR to RA (ns)} {ctrl_tt.t_read_ns} {} {}}
  {ctrl {write, WR to WA (ns)} {ctrl_tt.t_write_ns} {} {}}
}

# The whole-macro benches, their figures from crossed_table.tcl -lines. Each is judged on
# the rows that the specification gives it; a row given at 1.08 V or at the typical corner
# alone (read access, write time and energy) is printed and judges nothing here, as each
# crossing runs at its own supply. The row "how the run ended" is text: end, or the time
# at which ngspice stopped.
set crossed::macro_criteria {
  {read {how the run ended} {read.ENDED} {} {}}
  {read {run completed} {read.completed} == 1}
  {read {bit errors} {read.read_bit_errors} == 0}
  {read {unanswered reads} {read.unanswered_reads} == 0}
  {read {columns that never tripped} {read.untripped_columns} == 0}
  {read {margin at RA+ (mV)} {read.margin_mv} >= 150}
  {read {column of the least margin} {read.margin_column} {} {}}
  {read {access, RR to RA (ns)} {read.t_access_ns} {} {}}
  {read {column 15's lower bitline at PDONE+ (V), DR-3} {read.bl15_at_pdone_v} {} {}}
  {read {analysis time (s)} {read.analysis_s} {} {}}
  {write {how the run ended} {write.ENDED} {} {}}
  {write {run completed} {write.completed} == 1}
  {write {bit errors} {write.bit_errors} == 0}
  {write {bits read (2 read-backs of 16)} {write.bits_read} == 32}
  {write {unanswered writes} {write.unanswered_writes} == 0}
  {write {write, WR to WA (ns)} {write.t_write_ns} {} {}}
  {write {drive pulses less writes (retries)} {write.drive_pulses - write.writes} {} {}}
  {write {wordline up with precharge on (ps), DR-4} {write.wl_precharge_overlap_ps} {} {}}
  {write {energy of a write flipping 16 bits (pJ)} {write.e_write_pj} {} {}}
  {write {analysis time (s)} {write.analysis_s} {} {}}
  {wake {how the run ended} {wake.ENDED} {} {}}
  {wake {run completed} {wake.completed} == 1}
  {wake {wake, PD- to Ready, worst of three (ns)} {wake.t_wake_ns} <= 400}
  {wake {bit errors after three power-downs} {wake.bit_errors} == 0}
  {wake {bits read (16 words of 16)} {wake.bits_read} >= 256}
  {wake {peak supply current at the strong step (mA)} {wake.i_strong_peak_ma} {} {}}
  {wake {VDDP at the end of the weak step (V)} {wake.vddp_weak_end_v} {} {}}
  {wake {analysis time (s)} {wake.analysis_s} {} {}}
  {pd {how the run ended} {pd.ENDED} {} {}}
  {pd {run completed} {pd.completed} == 1}
  {pd {power-down current (uA)} {pd.i_pd_ua} <= 1}
  {pd {analysis time (s)} {pd.analysis_s} {} {}}
}

proc crossed::fail {message} {
  return -code error -errorcode CROSSED "crossed_table: $message"
}

proc crossed::slurp {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# The figures of one run as a dict. A run must have its ngspice.log and the ok that
# benches/review.mk writes only after a clean run (or, for the whole macro, the post.log
# written once the run was made); post.log is read too where it exists. A figure printed
# twice with two values is refused.
proc crossed::figures {dir run {made ok}} {
  set log [file join $dir $run ngspice.log]
  if {![file readable $log]} { fail "$run: no log $log" }
  if {![file exists [file join $dir $run $made]]} {
    fail "$run: the run did not finish cleanly (no $made)"
  }
  set text [slurp $log]
  set post [file join $dir $run post.log]
  if {[file readable $post]} { append text \n [slurp $post] }
  set figures [dict create]
  foreach {- name value} [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $text] {
    set value [string trim $value]
    if {[dict exists $figures $name] && [dict get $figures $name] ne $value} {
      fail "$run: $name is printed as both [dict get $figures $name] and $value"
    }
    dict set figures $name $value
  }
  return $figures
}

# The decks that an expression names
proc crossed::decks_of {expression} {
  set decks {}
  foreach {- deck} [regexp -all -inline {\m([a-z_]+)\.[A-Za-z_]} $expression] {
    if {$deck ni $decks} { lappend decks $deck }
  }
  return $decks
}

# The value of an expression whose DECK.FIGURE terms are looked up in runs, a dict of
# deck to figures. A term that is missing or not a number is an error.
proc crossed::evaluate {expression runs corner} {
  set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
  set pattern {\m([a-z_]+)\.([A-Za-z_][A-Za-z0-9_]*)}
  set substituted $expression
  # replace the terms from the last, so that earlier indices hold
  set matches [regexp -all -indices -inline $pattern $expression]
  for {set index [expr {[llength $matches] - 3}]} {$index >= 0} {incr index -3} {
    lassign [lrange $matches $index [expr {$index + 2}]] whole deck_range name_range
    set deck [string range $expression {*}$deck_range]
    set name [string range $expression {*}$name_range]
    if {![dict exists $runs $deck]} { fail "$deck/$corner: no run" }
    set figures [dict get $runs $deck]
    if {![dict exists $figures $name]} { fail "$deck/$corner: no figure $name" }
    set value [dict get $figures $name]
    if {![regexp $number $value]} { fail "$deck/$corner: $name = '$value' is not a number" }
    set substituted [string replace $substituted {*}$whole "($value)"]
  }
  expr $substituted
}

# How a whole-macro run ended, from its figures: "end" where it completed, else "stop" with
# the time at which ngspice stopped or, where it gave none, the last time point of its
# waveforms, in ns
proc crossed::ended {figures} {
  if {![dict exists $figures completed]} { fail "no figure completed" }
  switch -- [dict get $figures completed] {
    1 { return end }
    0 {}
    default { fail "completed = '[dict get $figures completed]' is neither 0 nor 1" }
  }
  foreach name {stop_ns last_time_ns} {
    if {[dict exists $figures $name]} {
      set time [dict get $figures $name]
      if {![string is double -strict $time]} { fail "$name = '$time' is not a number" }
      return "stop [format %.5g $time] ns"
    }
  }
  return "stop, time unknown"
}

# The message of each run that did not complete: a list of lines
proc crossed::stopped {runs corners benches} {
  set lines {}
  foreach bench $benches {
    foreach corner $corners {
      if {![dict exists $runs $corner $bench]} continue
      set figures [dict get $runs $corner $bench]
      if {[catch {ended $figures} cell] || $cell eq "end"} continue
      set note [expr {[dict exists $figures note] ? [dict get $figures note] : "no note"}]
      lappend lines "$bench/$corner: $cell; $note"
    }
  }
  return $lines
}

# 1 if value meets its comparison with limit
proc crossed::meets {value comparison limit} {
  switch -- $comparison {
    >= { expr {$value >= $limit} }
    > { expr {$value > $limit} }
    <= { expr {$value <= $limit} }
    < { expr {$value < $limit} }
    == { expr {$value == $limit} }
    default { fail "unknown comparison '$comparison'" }
  }
}

# The corner's MOS, RES, CAP, VDD and temperature, from the header of any of its decks
# (benches/review.mk's, or the deck that signoff wrote for a whole-macro run)
proc crossed::corner_of {dir corner decks} {
  foreach deck $decks {
    set path [file join $dir $deck $corner deck.sp]
    if {![file readable $path]} continue
    set header [slurp $path]
    set sections {}
    foreach library {cornerMOSlv cornerRES cornerCAP} {
      if {[regexp -line "^\\.lib \\S*/$library\\.lib (\\S+)\\s*\$" $header - section]} {
        lappend sections $section
      }
    }
    if {[llength $sections] == 3 && [regexp -line {^\.param vdd=(\S+)\s*$} $header - vdd]
        && [regexp -line {^\.temp (\S+)\s*$} $header - temp]} {
      return [list {*}$sections $vdd $temp]
    }
  }
  return {? ? ? ? ?}
}

# Prints the tables and returns the failures, each a line of text
proc crossed::table {dir corners criteria {channel stdout} {made ok}} {
  set decks {}
  foreach criterion $criteria {
    foreach deck [decks_of [lindex $criterion 2]] {
      if {$deck ni $decks} { lappend decks $deck }
    }
  }

  puts $channel "| corner | MOS | RES | CAP | VDD (V) | T (C) |"
  puts $channel "|---|---|---|---|---|---|"
  foreach corner $corners {
    puts $channel "| $corner | [join [corner_of $dir $corner $decks] { | }] |"
  }
  puts $channel ""

  # every run's figures; a run that cannot be read leaves its deck out at that corner
  set failures {}
  set runs [dict create]
  foreach corner $corners {
    dict set runs $corner [dict create]
    foreach deck $decks {
      if {[catch {figures $dir $deck/$corner $made} figures]} {
        lappend failures "MISSING $deck/$corner: [string map [list "crossed_table: $deck/$corner: " {}] $figures]"
        continue
      }
      dict set runs $corner $deck $figures
    }
  }

  puts $channel "| block | figure | criterion | [join $corners { | }] |"
  puts $channel "|---|---|---|[string repeat ---| [llength $corners]]"
  set passed 0
  foreach criterion $criteria {
    lassign $criterion block figure expression comparison limit
    set cells {}
    foreach corner $corners {
      set missing 0
      foreach deck [decks_of $expression] {
        if {![dict exists $runs $corner $deck]} { set missing 1 }
      }
      if {$missing} {
        lappend cells "no run"
        continue
      }
      if {[regexp {^([a-z_]+)\.ENDED$} $expression - deck]} {
        if {[catch {ended [dict get $runs $corner $deck]} shown]} {
          lappend failures "FAIL $block, $figure at $corner: [string map {{crossed_table: } {}} $shown]"
          set shown "no figure"
        }
        lappend cells $shown
        continue
      }
      if {[catch {evaluate $expression [dict get $runs $corner] $corner} value]} {
        lappend cells "no figure"
        if {$comparison ne ""} {
          lappend failures "FAIL $block, $figure at $corner: [string map {{crossed_table: } {}} $value]"
        }
        continue
      }
      set shown [format %.4g $value]
      if {$comparison ne "" && ![meets $value $comparison $limit]} {
        append shown " FAIL"
        lappend failures "FAIL $block, $figure at $corner: $shown (must be $comparison $limit)"
      } elseif {$comparison ne ""} {
        incr passed
      }
      lappend cells $shown
    }
    set rule [expr {$comparison eq "" ? "-" : "$comparison $limit"}]
    puts $channel "| $block | $figure | $rule | [join $cells { | }] |"
  }
  puts $channel ""
  set stops [stopped $runs $corners $decks]
  if {[llength $stops] > 0} {
    puts $channel "Runs that did not complete:"
    foreach line $stops { puts $channel "- $line" }
    puts $channel ""
  }
  puts $channel "$passed checks passed, [llength [lsearch -all -glob $failures FAIL*]] failed,\
    [llength [lsearch -all -glob $failures MISSING*]] runs missing"
  foreach failure $failures { puts $channel $failure }
  return $failures
}

# The benches that -lines reads, each through benches/figures.tcl's procedure of its name
set crossed::macro_benches {read write wake pd}

# The time of the last whole line of a waveform file (as many numbers as its header names
# columns), in ns, or "" where there is none; ngspice may leave the last line cut short
proc crossed::last_time_ns {path} {
  set channel [open $path r]
  set width [llength [regexp -all -inline {\S+} [gets $channel]]]
  seek $channel 0 end
  set size [tell $channel]
  seek $channel [expr {max(0, $size - 65536)}]
  set lines [split [read $channel] \n]
  close $channel
  for {set index [expr {[llength $lines] - 1}]} {$index >= 0} {incr index -1} {
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[llength $fields] != $width || $width < 2} continue
    set numbers 1
    foreach field $fields { if {![string is double -strict $field]} { set numbers 0 } }
    if {$numbers} { return [expr {[lindex $fields 0] * 1e9}] }
  }
  return ""
}

# One whole-macro run's figures, as `name = value` lines: those of benches/review_runs.tcl
# (completed, analysis_s and the bench's own), and, for a run that stopped, the time at
# which ngspice stopped and the last time point of its waveforms (ns), and a note on how it
# ended or why figures are missing
proc crossed::lines {bench out program {channel stdout}} {
  if {$bench ni $::crossed::macro_benches} { fail "no whole-macro bench named $bench" }
  if {![file readable $program]} { fail "no program file $program" }
  if {[catch {review::runs $bench $out $program} runs]} {
    fail [string map {{review_runs: } {}} $runs]
  }
  if {[llength $runs] != 1} { fail "$out holds [llength $runs] runs of $bench, not one" }
  set run [lindex $runs 0]
  dict for {name value} [dict get $run figures] { puts $channel "$name = $value" }
  set folder [file join $out spec $bench [dict get $run name]]
  set stop [lindex [review::status [review::slurp [file join $folder run.log]]] 1]
  if {$stop ne ""} { puts $channel "stop_ns = [format %.6g [expr {$stop * 1e9}]]" }
  set waveforms [file join $folder $bench.dat]
  if {![dict get $run figures completed] && [file readable $waveforms]} {
    set last [last_time_ns $waveforms]
    if {$last ne ""} { puts $channel "last_time_ns = [format %.6g $last]" }
  }
  if {[dict get $run note] ne ""} { puts $channel "note = [dict get $run note]" }
}

proc crossed::main {arguments} {
  if {[lindex $arguments 0] eq "-lines"} {
    if {[llength $arguments] != 4} { fail "usage: tclsh benches/crossed_table.tcl -lines BENCH OUT PROGRAM" }
    lines {*}[lrange $arguments 1 end]
    return 0
  }
  set criteria $::crossed::criteria
  set made ok
  if {[lindex $arguments 0] eq "-macro"} {
    set criteria $::crossed::macro_criteria
    set made post.log
    set arguments [lrange $arguments 1 end]
  }
  if {[llength $arguments] < 2} { fail "usage: tclsh benches/crossed_table.tcl \[-macro\] DIR CORNER..." }
  set dir [lindex $arguments 0]
  if {![file isdirectory $dir]} { fail "no folder $dir" }
  set failures [table $dir [lrange $arguments 1 end] $criteria stdout $made]
  expr {[llength $failures] > 0}
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {crossed::main $argv} status]} {
    puts stderr $status
    exit 1
  }
  exit $status
}
