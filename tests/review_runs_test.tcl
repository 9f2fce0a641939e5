# Review run table tests

source [file join [file dirname [info script]] .. benches review_runs.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder review_runs]
set cases [file join [file dirname [info script]] cases review_runs]
set program [file join [file dirname [info script]] .. tests cases energy_program.txt]
set review::figures_script [file join $cases figures_stub.tcl]

proc slurp_case {name} { review::slurp [file join $::cases $name] }

# a run folder OUT/spec/BENCH/NAME from case files; figures, if given, become its waveforms
proc place {out bench name log deck {figures ""}} {
  set dir [file join $out spec $bench $name]
  file mkdir $dir
  if {$log ne ""} { file copy -force [file join $::cases $log] [file join $dir run.log] }
  if {$deck ne ""} { file copy -force [file join $::cases $deck] [file join $dir run.sp] }
  if {$figures ne ""} {
    set channel [open [file join $dir $bench.dat] w]
    puts -nonewline $channel $figures
    close $channel
  }
  return $dir
}

proc fresh {name} {
  set dir [file join $::folder $name]
  file delete -force $dir
  file mkdir $dir
  return $dir
}

# a program with two writes and one read
proc program_file {} {
  set path [file join $::folder program.txt]
  set channel [open $path w]
  puts $channel "write 0 0xAAAA flip\nwrite 15 0x5555 flip\nread 0 0xAAAA\nend"
  close $channel
  return $path
}

check point_known {
  set point [review::point ss_temp_0.0_vdd_0.75_sample_12]
  equal [dict get $point corner] ss
  equal [dict get $point temp] 0.0
  equal [dict get $point vdd] 0.75
  equal [dict get $point sample] 12
  set point [review::point ss-70c_temp_70_vdd_0.75]
  equal [dict get $point corner] ss-70c
  equal [dict get $point sample] 0
  equal [dict get [review::point sf] corner] sf
}

check point_garbled_fails {
  fails { review::point "ss temp 0" } "*cannot read the run folder name*"
}

check status_completed {
  lassign [review::status [slurp_case completed.log]] completed stop seconds note
  equal $completed 1
  equal $stop ""
  near $seconds 199.837 1e-9
}

# stopped at 5.00012 us: 5000 ns, not 5 or 5e6
check status_timestep {
  lassign [review::status [slurp_case timestep.log]] completed stop seconds note
  equal $completed 0
  near $stop 5.00012e-6 1e-12
  equal $note "timestep too small at 5000 ns"
}

check status_no_end {
  lassign [review::status [slurp_case no_end.log]] completed stop seconds note
  equal $completed 0
  if {![string match "*no end*" $note]} { error "note '$note'" }
}

check status_error {
  lassign [review::status [slurp_case aborted.log]] completed
  equal $completed 0
}

check deck_vdd_known {
  equal [review::deck_vdd [slurp_case deck.sp]] 0.75
  fails { review::deck_vdd [slurp_case deck_no_supply.sp] } "*sets no supply*"
}

check parse_figures_known {
  lassign [review::parse_figures "t_access_ns = 15.469\nmargin_mv = 181.01\nfigures: ra rises before rr\n"] figures error
  near [dict get $figures t_access_ns] 15.469 1e-9
  near [dict get $figures margin_mv] 181.01 1e-9
  equal $error "ra rises before rr"
}

check parse_figures_garbled_fails {
  fails { review::parse_figures "margin_mv = 18.1.01" } "*is not a number*"
  fails { review::parse_figures "margin_mv = nan" } "*is not a number*"
  fails { review::parse_figures "margin_mv = 180\nmargin_mv = 190" } "*printed twice*"
}

# unequal values in both orders: the least margin and the longest access are picked
foreach {name first second} {worst_first_run 150.5 181.0 worst_second_run 181.0 150.5} {
  check $name {
    set runs [list \
      [dict create name a figures [dict create margin_mv $first t_access_ns [expr {$first / 10}]]] \
      [dict create name b figures [dict create margin_mv $second t_access_ns [expr {$second / 10}]]]]
    set least [review::worst $runs margin_mv min]
    near [lindex $least 0] 150.5 1e-9
    equal [lindex $least 1] [expr {$first < $second ? "a" : "b"}]
    set longest [review::worst $runs t_access_ns max]
    near [lindex $longest 0] 18.1 1e-9
    equal [lindex $longest 1] [expr {$first > $second ? "a" : "b"}]
  }
}

check worst_missing_figure {
  set runs [list [dict create name a figures [dict create completed 0]] \
    [dict create name b figures [dict create completed 1 margin_mv 200]]]
  equal [review::worst $runs margin_mv min] {200 b}
  equal [review::worst $runs t_access_ns max] {}
  fails { review::worst $runs margin_mv least } "*unknown direction*"
}

# the directed bench runs figures.tcl's write procedure, at the deck's supply
check run_known {
  set out [fresh known]
  set dir [place $out directed sf_temp_0_vdd_0.75 completed.log deck.sp "drive_pulses = 3\nbit_errors = 0\n"]
  set run [review::run directed $dir [program_file]]
  set figures [dict get $run figures]
  equal [dict get $figures completed] 1
  equal [dict get $figures drive_pulses] 3
  equal [dict get $figures writes] 2
  near [dict get $figures procedure_write] 0.75 1e-9
  near [dict get $figures analysis_s] 199.837 1e-9
  equal [dict get $run note] ""
}

# a run that stopped keeps the figures printed before figures.tcl failed, and says why
check run_stopped {
  set out [fresh stopped]
  set dir [place $out write ss_vdd_0.75_sample_3 timestep.log deck.sp "t_write_ns = 41.5\nstop\n"]
  set run [review::run write $dir [program_file]]
  equal [dict get $run figures completed] 0
  near [dict get $run figures t_write_ns] 41.5 1e-9
  equal [dict get $run sample] 3
  if {![string match "timestep too small at 5000 ns; figures: write 1 never completed" [dict get $run note]]} {
    error "note '[dict get $run note]'"
  }
}

check run_without_log_fails {
  set out [fresh nolog]
  set dir [place $out read ss "" deck.sp]
  fails { review::run read $dir [program_file] } "*no ngspice log*"
}

check run_garbled_figure_fails {
  set out [fresh garbled]
  set dir [place $out read ss completed.log deck.sp "margin_mv = 1.2.3\n"]
  fails { review::run read $dir [program_file] } "*is not a number*"
}

# nominal first, then samples in number order (2 before 10), and the worst named with its column
check table_known {
  set out [fresh table]
  place $out read ss_temp_0_vdd_0.75_sample_10 completed.log deck.sp "margin_mv = 181\nmargin_column = 4\n"
  place $out read ss_temp_0_vdd_0.75_sample_2 completed.log deck.sp "margin_mv = 190\nmargin_column = 9\n"
  place $out read ss_temp_0_vdd_0.75 timestep.log deck.sp "margin_mv = 194.7\nmargin_column = 15\n"
  set runs [review::runs read $out [program_file]]
  equal [lmap run $runs { dict get $run sample }] {0 2 10}
  set channel [file tempfile path]
  review::table read $runs $channel
  seek $channel 0
  set text [read $channel]
  close $channel
  if {![string match "*2 of 3 runs completed*" $text]} { error "no count of completed runs" }
  if {![string match "*worst margin_mv = 181 (ss_temp_0_vdd_0.75_sample_10, margin_column 4)*" $text]} {
    error "worst margin line missing from:\n$text"
  }
}

check no_runs_fails {
  set out [fresh empty]
  fails { review::runs read $out [program_file] } "*no run under*"
}

check command_fails_on_missing {
  set out [fresh command]
  set script [file join [file dirname [info script]] .. benches review_runs.tcl]
  fails { exec tclsh $script read $out [program_file] } "*no run under*"
  fails { exec tclsh $script read $out [file join $out absent.txt] } "*no program file*"
  fails { exec tclsh $script march $out [program_file] } "*no bench named march*"
}
