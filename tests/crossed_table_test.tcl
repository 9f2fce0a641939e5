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
  set read_criteria [lsearch -all -inline -index 0 $crossed::macro_criteria read]
  set failures [crossed::table $dir {ss-70c ff-0v75 fs-0c} $read_criteria $channel post.log]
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

# a made whole-macro run of BENCH at CORNER with a case file as its post.log
proc place_macro {dir bench corner post} {
  place $dir $bench/$corner macro_ngspice.log
  place $dir $bench/$corner $post post.log
  file delete [file join $dir $bench $corner ok]
}

check macro_command_known {
  set dir [fresh macro_command]
  foreach {bench post} {read macro_post.log write write_post.log wake wake_post.log pd pd_post.log} {
    place_macro $dir $bench ss-70c $post
  }
  set output [exec tclsh $script -macro $dir ss-70c]
  foreach row {
    "| read | margin at RA+ (mV) | >= 150 | 194.7 |"
    "| write | how the run ended | - | end |"
    "| write | bits read (2 read-backs of 16) | == 32 | 32 |"
    "| write | drive pulses less writes (retries) | - | 0 |"
    "| wake | wake, PD- to Ready, worst of three (ns) | <= 400 | 388.1 |"
    "| pd | power-down current (uA) | <= 1 | 0.6 |"
    "*15 checks passed, 0 failed, 0 runs missing*"
  } {
    if {![string match "*$row*" $output]} { error "no '$row' in:\n$output" }
  }
  if {![catch {exec tclsh $script -macro $dir ss-70c fs-0c} output]} { error "exit 0 with a crossing missing" }
  if {![string match "*MISSING read/fs-0c*" $output]} { error "no missing run named in:\n$output" }
  foreach bench {write wake pd} {
    if {![string match "*MISSING $bench/fs-0c*" $output]} { error "no missing $bench run in:\n$output" }
  }
}

# how a run ended: a completed run, one stopped by ngspice at 234.4 ns, one whose log gave no
# time but whose waveforms end at 240 ns, one with neither; a garbled or missing completion
# fails
check ended_known {
  equal [crossed::ended {completed 1 analysis_s 27.1}] end
  equal [crossed::ended {completed 0 stop_ns 234.4 last_time_ns 234.38}] "stop 234.4 ns"
  equal [crossed::ended {completed 0 last_time_ns 240}] "stop 240 ns"
  equal [crossed::ended {completed 0}] "stop, time unknown"
  fails { crossed::ended {analysis_s 27.1} } "*no figure completed*"
  fails { crossed::ended {completed yes} } "*neither 0 nor 1*"
  fails { crossed::ended {completed 0 stop_ns 2.3.4} } "*'2.3.4' is not a number*"
}

# The whole-macro table over two crossings, each bench failing at one and passing at the
# other, in both orders: wake 412.6 ns against 388.1, pd 1.2 uA against 0.6 (a factor of 2
# either side of 1 uA would show), and a write that stopped with 16 bits read of 32
check macro_benches_known {
  set dir [fresh macro_benches]
  foreach {bench corner post} {
    write ss-70c write_post.log  write fs-0c write_post_short.log
    wake ss-70c wake_post_slow.log  wake fs-0c wake_post.log
    pd ss-70c pd_post.log  pd fs-0c pd_post_high.log
  } {
    place_macro $dir $bench $corner $post
  }
  set criteria [lsearch -all -inline -index 0 -not $crossed::macro_criteria read]
  set channel [open [file join $folder macro_benches.out] w]
  set failures [crossed::table $dir {ss-70c fs-0c} $criteria $channel post.log]
  close $channel
  set expected {
    "FAIL write, run completed at fs-0c: 0 FAIL (must be == 1)"
    "FAIL write, bit errors at fs-0c: 16 FAIL (must be == 0)"
    "FAIL write, bits read (2 read-backs of 16) at fs-0c: 16 FAIL (must be == 32)"
    "FAIL wake, wake, PD- to Ready, worst of three (ns) at ss-70c: 412.6 FAIL (must be <= 400)"
    "FAIL pd, power-down current (uA) at fs-0c: 1.2 FAIL (must be <= 1)"
  }
  equal [lsort $failures] [lsort $expected]
  set text [crossed::slurp [file join $folder macro_benches.out]]
  foreach row {
    "| write | how the run ended | - | end | stop 234.4 ns |"
    "| write | drive pulses less writes (retries) | - | 0 | 1 |"
    "| write | energy of a write flipping 16 bits (pJ) | - | 1.67 | 1.67 |"
    "- write/fs-0c: stop 234.4 ns; timestep too small at 234.4 ns"
  } {
    if {[string first $row $text] < 0} { error "no '$row' in:\n$text" }
  }
}

# A run with a garbled completion or stop time fails its "how the run ended" row
check macro_garbled_ended_fails {
  set dir [fresh macro_garbled]
  place_macro $dir pd ss-70c pd_post.log
  set channel [open [file join $dir pd ss-70c post.log] a]
  puts $channel "stop_ns = 12..5"
  close $channel
  set channel [open [file join $dir pd ss-70c post.log] r+]
  set text [string map {{completed = 1} {completed = 0}} [read $channel]]
  seek $channel 0
  puts -nonewline $channel $text
  close $channel
  set criteria [lsearch -all -inline -index 0 $crossed::macro_criteria pd]
  set channel [open [file join $folder macro_garbled.out] w]
  set failures [crossed::table $dir {ss-70c} $criteria $channel post.log]
  close $channel
  if {[lsearch -glob $failures "FAIL pd, how the run ended at ss-70c: *'12..5' is not a number*"] < 0} {
    error "no failure of the ended row in:\n[join $failures \n]"
  }
}

# -lines: a signoff folder OUT/spec/pd/NAME with a case log and deck and a pd waveform
proc place_signoff {out log dat {name ss-70c_temp_70.0_vdd_0.75}} {
  set run [file join $out spec pd $name]
  file mkdir $run
  file copy -force [file join $::cases .. review_runs $log] [file join $run run.log]
  file copy -force [file join $::cases .. review_runs deck.sp] [file join $run run.sp]
  if {$dat ne ""} { file copy -force [file join $::cases $dat] [file join $run pd.dat] }
  return $run
}

proc lines_of {arguments} {
  set channel [open [file join $::folder lines.out] w]
  set status [catch {crossed::lines {*}$arguments $channel} message]
  close $channel
  if {$status} { error $message }
  crossed::slurp [file join $::folder lines.out]
}

# 0.5 uA drawn over the last 200 ns, through benches/figures.tcl
check lines_completed_known {
  set out [fresh lines_completed]
  place_signoff $out completed.log pd.dat
  set text [lines_of [list pd $out [file join $cases pd_program.txt]]]
  equal $text "completed = 1\nanalysis_s = 199.837\ni_pd_ua = 0.5\n"
}

# a run that ngspice stopped at 5000.12 ns, whose waveforms end at 240 ns
check lines_stopped_known {
  set out [fresh lines_stopped]
  place_signoff $out timestep.log pd_stopped.dat
  set text [lines_of [list pd $out [file join $cases pd_program.txt]]]
  foreach line {
    "completed = 0" "analysis_s = 812.5" "i_pd_ua = 0.5" "stop_ns = 5000.12" "last_time_ns = 240"
    "note = timestep too small at 5000 ns"
  } {
    if {[lsearch -exact [split $text \n] $line] < 0} { error "no line '$line' in:\n$text" }
  }
}

# a garbled waveform leaves no figure and a note that names it; its table row then fails
check lines_garbled_waveform {
  set out [fresh lines_garbled]
  place_signoff $out completed.log pd_garbled.dat
  set text [lines_of [list pd $out [file join $cases pd_program.txt]]]
  if {[string match "*i_pd_ua*" $text]} { error "a figure from a garbled waveform:\n$text" }
  if {![string match "*note = figures: *'-5e-0x7' is not a number*" $text]} { error "no note in:\n$text" }
}

check lines_refuses {
  set out [fresh lines_refuses]
  place_signoff $out completed.log pd.dat
  set program [file join $cases pd_program.txt]
  fails { lines_of [list sine $out $program] } "*no whole-macro bench named sine*"
  fails { lines_of [list pd $out [file join $cases nowhere.txt]] } "*no program file*"
  fails { lines_of [list pd [file join $out nowhere] $program] } "*no run under*"
  place_signoff $out completed.log pd.dat ss-70c_temp_0.0_vdd_0.75
  fails { lines_of [list pd $out $program] } "*holds 2 runs of pd, not one*"
  set bare [fresh lines_bare]
  place_signoff $bare completed.log pd.dat
  file delete [file join $bare spec pd ss-70c_temp_70.0_vdd_0.75 run.log]
  fails { lines_of [list pd $bare $program] } "*no ngspice log*"
}

# the command writes the same lines, and fails on a missing argument
check lines_command {
  set out [fresh lines_command]
  place_signoff $out completed.log pd.dat
  set output [exec tclsh $script -lines pd $out [file join $cases pd_program.txt]]
  equal $output "completed = 1\nanalysis_s = 199.837\ni_pd_ua = 0.5"
  if {![catch {exec tclsh $script -lines pd $out} output]} { error "exit 0 with no program" }
}

check last_time_known {
  near [crossed::last_time_ns [file join $cases pd_stopped.dat]] 240.0 1e-9
  near [crossed::last_time_ns [file join $cases pd_garbled.dat]] 300.0 1e-9
  set path [file join $folder cut.dat]
  set channel [open $path w]
  puts -nonewline $channel "time ivdd\n0 -5e-07\n1e-07 -5e-07\n2.4e-0"
  close $channel
  near [crossed::last_time_ns $path] 100.0 1e-9
  set channel [open $path w]
  puts -nonewline $channel "time ivdd\n2.4e-0"
  close $channel
  equal [crossed::last_time_ns $path] ""
}
