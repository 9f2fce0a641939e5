# Logic bench figures tests

source [file join [file dirname [info script]] logic bench.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set cases [file join [file dirname [info script]] cases]

proc case {name} {
  set channel [open [file join $::cases $name] r]
  set text [read $channel]
  close $channel
  return $text
}

# A bench with three passes and one failure gives 4 checks and 1 failure
check bench_known_counts {
  set figures [logicfig::bench [case logic_bench_one_failure.log] 0]
  equal [dict get $figures checks] 4
  equal [dict get $figures failures] 1
}

# The same output with a non-zero exit is a bench that failed to run
check bench_exit_status_fails {
  fails { logicfig::bench [case logic_bench_one_failure.log] 1 } "*exited with status 1*"
}

# A bench stopped by its time bound never reached its end
check bench_timed_out_fails {
  fails { logicfig::bench [case logic_bench_timed_out.log] 1 } "*did not run to its end*"
}

# Totals that disagree with the lines printed are garbled
check bench_miscounted_fails {
  fails { logicfig::bench [case logic_bench_miscounted.log] 0 } "*printed 1 ok and 1 FAIL*"
}

# A missing, repeated or unreadable total fails
check bench_missing_failures_fails {
  set text [regsub -line {^failures = .*$} [case logic_bench_one_failure.log] ""]
  fails { logicfig::bench $text 0 } "*printed no failures*"
}
check bench_repeated_checks_fails {
  set text "[case logic_bench_one_failure.log]checks = 4\n"
  fails { logicfig::bench $text 0 } "*checks more than once*"
}
check bench_garbled_count_fails {
  set text [regsub -line {^failures = 1$} [case logic_bench_one_failure.log] "failures = one"]
  fails { logicfig::bench $text 0 } "*'one' is not a count*"
}
check bench_empty_output_fails {
  fails { logicfig::bench "" 0 } "*did not run to its end*"
}

# The reset test's unknown count is read even from a failing test
check reset_known_count {
  equal [logicfig::reset [case seq_reset_unknowns.log]] 3
}
check reset_zero_count {
  equal [logicfig::reset "ok   off after reset\nreset_unknowns = 0\n"] 0
}
check reset_missing_count_fails {
  fails { logicfig::reset "ok   off after reset\n" } "*printed no reset_unknowns*"
}
check reset_negative_count_fails {
  fails { logicfig::reset "reset_unknowns = -1\n" } "*'-1' is not a count*"
}
