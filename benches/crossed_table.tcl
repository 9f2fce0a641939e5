# Crossed-corner table
#
#   tclsh benches/crossed_table.tcl DIR CORNER...
#   tclsh benches/crossed_table.tcl -macro DIR CORNER...
#
# Reads the figures ("name = number") of every run DIR/DECK/CORNER from its ngspice.log and,
# where there is one, its post.log, and prints one Markdown row a criterion with a column a
# corner, then each failure. Exits 1 if any criterion fails or any figure is missing. With
# -macro it judges the whole-macro read instead (make crossed-macro), whose post.log is
# written for every run that was made, also one that stopped, and says whether it completed.

namespace eval crossed {}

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

# the whole-macro read bench, its figures from benches/review_runs.tcl -lines
set crossed::macro_criteria {
  {read {run completed} {read.completed} == 1}
  {read {bit errors} {read.read_bit_errors} == 0}
  {read {unanswered reads} {read.unanswered_reads} == 0}
  {read {columns that never tripped} {read.untripped_columns} == 0}
  {read {margin at RA+ (mV)} {read.margin_mv} >= 150}
  {read {column of the least margin} {read.margin_column} {} {}}
  {read {access, RR to RA (ns)} {read.t_access_ns} {} {}}
  {read {column 15's lower bitline at PDONE+ (V), DR-3} {read.bl15_at_pdone_v} {} {}}
  {read {analysis time (s)} {read.analysis_s} {} {}}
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
  puts $channel "$passed checks passed, [llength [lsearch -all -glob $failures FAIL*]] failed,\
    [llength [lsearch -all -glob $failures MISSING*]] runs missing"
  foreach failure $failures { puts $channel $failure }
  return $failures
}

proc crossed::main {arguments} {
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
