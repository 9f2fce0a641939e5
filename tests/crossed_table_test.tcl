# Crossed-corner table tests

source [file join [file dirname [info script]] .. benches crossed_table.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder crossed]
set cases [file join [file dirname [info script]] cases crossed]
set script [file join [file dirname [info script]] .. benches crossed_table.tcl]

# a finished run folder DIR/DECK/CORNER holding a case file as its ngspice.log
proc place {dir run case {name ngspice.log}} {
  file mkdir [file join $dir $run]
  file copy -force [file join $::cases $case] [file join $dir $run $name]
  close [open [file join $dir $run ok] w]
}

proc fresh {name} {
  set dir [file join $::folder $name]
  file delete -force $dir
  file mkdir $dir
  return $dir
}

# the two DR-3 rows alone
set dr3 {
  {trips {PDONE above latch} {pdone_trip.pdone_trip_mv - trips.latch_trip_mv} > 0}
  {trips {latch above detector} {trips.latch_trip_mv - trips.detector_trip_mv} > 0}
}

# Echoed figures are read; ngspice's own measure lines ("name   =  value") are not
check figures_known {
  set dir [fresh known]
  place $dir trips/tt trips.log
  set figures [crossed::figures $dir trips/tt]
  equal [dict get $figures latch_trip_mv] 645.679
  equal [dict get $figures detector_trip_mv] 415.908
  if {[dict exists $figures latch_trip]} { error "a measure line was read as a figure" }
}

check post_log_read {
  set dir [fresh post]
  place $dir snm/tt trips.log
  place $dir snm/tt post.log post.log
  equal [dict get [crossed::figures $dir snm/tt] rsnm_mv] 161.0839
}

# PDONE 734.5 mV over a latch trip of 645.679 mV: 88.821 mV, which passes; PDONE at 600.25
# mV gives -45.429 mV, which fails. A swapped sign or a swapped pair of decks passes neither.
check dr3_above_known {
  set dir [fresh dr3]
  place $dir trips/tt trips.log
  place $dir pdone_trip/tt pdone_trip.log
  place $dir pdone_trip/ss pdone_trip_low.log
  place $dir trips/ss trips.log
  set high [dict create trips [crossed::figures $dir trips/tt] pdone_trip [crossed::figures $dir pdone_trip/tt]]
  set low [dict create trips [crossed::figures $dir trips/ss] pdone_trip [crossed::figures $dir pdone_trip/ss]]
  set expression [lindex $dr3 0 2]
  near [crossed::evaluate $expression $high tt] 88.821 1e-9
  near [crossed::evaluate $expression $low ss] -45.429 1e-9
  equal [crossed::meets 88.821 > 0] 1
  equal [crossed::meets -45.429 > 0] 0
}

check dr3_below_known {
  set dir [fresh below]
  place $dir trips/tt trips.log
  set runs [dict create trips [crossed::figures $dir trips/tt]]
  near [crossed::evaluate [lindex $dr3 1 2] $runs tt] 229.771 1e-9
}

# an upper limit in both orders, and a factor of 2 either side of it
check limit_both_orders {
  equal [crossed::meets 0.9 <= 1] 1
  equal [crossed::meets 1.1 <= 1] 0
  equal [crossed::meets 0.6 <= 1] 1
  equal [crossed::meets 1.2 <= 1] 0
  equal [crossed::meets 110 >= 100] 1
  equal [crossed::meets 55 >= 100] 0
  equal [crossed::meets 2 == 2] 1
  equal [crossed::meets 1 == 2] 0
}

check unknown_comparison_fails {
  fails { crossed::meets 1 => 0 } "*unknown comparison*"
}

check header_known {
  set dir [fresh header]
  place $dir trips/ss-70c deck_header.sp deck.sp
  equal [crossed::corner_of $dir ss-70c {write_trip trips}] {mos_ss res_wcs cap_wcs 0.75 70}
  equal [crossed::corner_of $dir ff-0c {trips}] {? ? ? ? ?}
}

check missing_log_fails {
  set dir [fresh missing]
  fails { crossed::figures $dir trips/tt } "*no log*"
}

check garbled_value_fails {
  set dir [fresh garbled]
  place $dir trips/tt garbled.log
  set runs [dict create trips [crossed::figures $dir trips/tt]]
  fails { crossed::evaluate {trips.latch_trip_mv} $runs tt } "*'6.4.5' is not a number*"
  fails { crossed::evaluate {trips.detector_trip_mv} $runs tt } "*'nan' is not a number*"
}

check missing_figure_fails {
  set dir [fresh figure]
  place $dir trips/tt trips.log
  set runs [dict create trips [crossed::figures $dir trips/tt]]
  fails { crossed::evaluate {trips.latch_trip} $runs tt } "*no figure latch_trip*"
  fails { crossed::evaluate {pdone_trip.pdone_trip_mv} $runs tt } "*pdone_trip/tt: no run*"
}

# a log whose run failed or was stopped has no ok beside it, whatever it printed
check unfinished_run_fails {
  set dir [fresh unfinished]
  place $dir trips/tt trips.log
  file delete [file join $dir trips tt ok]
  fails { crossed::figures $dir trips/tt } "*did not finish cleanly*"
}

check figure_twice_fails {
  set dir [fresh twice]
  place $dir trips/tt twice.log
  fails { crossed::figures $dir trips/tt } "*printed as both 645.679 and 612.5*"
}

# The whole table over two corners: tt passes both rows, ss fails the first and names it
check table_fails_one {
  set dir [fresh table]
  place $dir trips/tt trips.log
  place $dir pdone_trip/tt pdone_trip.log
  place $dir trips/ss trips.log
  place $dir pdone_trip/ss pdone_trip_low.log
  set channel [open [file join $folder table.out] w]
  set failures [crossed::table $dir {tt ss} $dr3 $channel]
  close $channel
  equal [llength $failures] 1
  if {![string match "FAIL trips, PDONE above latch at ss: -45.43 FAIL*" [lindex $failures 0]]} {
    error "failure reads '[lindex $failures 0]'"
  }
}

check table_missing_run {
  set dir [fresh table_missing]
  place $dir trips/tt trips.log
  set channel [open [file join $folder table_missing.out] w]
  set failures [crossed::table $dir {tt} $dr3 $channel]
  close $channel
  if {[lsearch -glob $failures "MISSING pdone_trip/tt*"] < 0} { error "no missing run in '$failures'" }
  if {[lsearch -glob $failures "FAIL*"] >= 0} { error "a missing run also counted as a failure" }
}

# The command exits 1 when runs are missing, and on a folder that does not exist
check command_fails_on_missing {
  set dir [fresh command]
  place $dir trips/tt trips.log
  if {![catch {exec tclsh $script $dir tt} output]} { error "exit 0 with runs missing" }
  if {![string match "*MISSING write_trip/tt*" $output]} { error "no missing run named" }
  if {![catch {exec tclsh $script [file join $dir nowhere] tt} output]} { error "exit 0 with no folder" }
}

# The whole-macro read: signoff's deck header, with six kit libraries, gives the corner
check macro_header_known {
  set dir [fresh macro_header]
  place $dir read/ff-0v75 signoff_deck.sp deck.sp
  equal [crossed::corner_of $dir ff-0v75 {read}] {mos_ff res_bcs cap_bcs 0.75 70}
}

# a made run needs its post.log, not an ok; one that stopped fails its completion row and
# has no margin, and a margin of 142.6 mV fails against 150 mV where 194.7 mV passes
check macro_table_known {
  set dir [fresh macro]
  foreach {corner post} {ss-70c macro_post.log ff-0v75 macro_post_stopped.log fs-0c macro_post_narrow.log} {
    place $dir read/$corner macro_ngspice.log
    place $dir read/$corner $post post.log
    file delete [file join $dir read $corner ok]
  }
  set channel [open [file join $folder macro.out] w]
  set failures [crossed::table $dir {ss-70c ff-0v75 fs-0c} $crossed::macro_criteria $channel post.log]
  close $channel
  set expected {
    "FAIL read, run completed at ff-0v75: 0 FAIL (must be == 1)"
    "FAIL read, bit errors at ff-0v75: no figure read_bit_errors"
    "FAIL read, unanswered reads at ff-0v75: no figure unanswered_reads"
    "FAIL read, columns that never tripped at ff-0v75: no figure untripped_columns"
    "FAIL read, margin at RA+ (mV) at ff-0v75: no figure margin_mv"
    "FAIL read, margin at RA+ (mV) at fs-0c: 142.6 FAIL (must be >= 150)"
  }
  foreach line $expected {
    set found 0
    foreach failure $failures { if {[string match "$line*" [string map [list "read/ff-0v75: " ""] $failure]]} { set found 1 } }
    if {!$found} { error "no failure '$line' in:\n[join $failures \n]" }
  }
  equal [llength $failures] [llength $expected]
}

check macro_run_not_made_fails {
  set dir [fresh macro_missing]
  place $dir read/ss-70c macro_ngspice.log
  fails { crossed::figures $dir read/ss-70c post.log } "*no post.log*"
}

check macro_command_known {
  set dir [fresh macro_command]
  place $dir read/ss-70c macro_ngspice.log
  place $dir read/ss-70c macro_post.log post.log
  set output [exec tclsh $script -macro $dir ss-70c]
  if {![string match "*| read | margin at RA+ (mV) | >= 150 | 194.7 |*" $output]} { error "no margin row in:\n$output" }
  if {![catch {exec tclsh $script -macro $dir ss-70c fs-0c} output]} { error "exit 0 with a crossing missing" }
  if {![string match "*MISSING read/fs-0c*" $output]} { error "no missing run named in:\n$output" }
}
