# Model agreement bench
#
# The command of the model bench in signoff/wattsi.toml. At the corner in hand it runs the
# model's block benches, fits the model's terms to them and runs the model in Icarus at
# 0.75, 1.08 and 1.32 V, then runs the read bench's deck (benches/read.sp with its harness
# and client) on the whole macro at the same supplies, and prints read_error_pct, the
# largest |model - transistors| / transistors of read access (RR+ to RA+). A simulation
# that fails or stops early ends the bench with no figure and exit status 1; the fit
# (FOLDER/fit.txt) stands.
# Usage: tclsh model/bench.tcl [FOLDER CORNER]   (under signoff: no arguments)

namespace eval agreement {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable supplies {0.75 1.08 1.32}
}

source [file join $agreement::root model blocks.tcl]
source [file join $agreement::root model fit.tcl]

proc agreement::fail {message} {
  return -code error -errorcode AGREEMENT "model bench: $message"
}

proc agreement::label {vdd} { string map {. v} [format %.2f $vdd] }

# ---------------------------------------------------------------- whole macro

# The model's program, the read bench's first read alone (program_model of
# benches/program.tcl)
proc agreement::read_program {folder} {
  variable root
  if {[catch {exec tclsh [file join $root benches program.tcl] model $folder} message]} {
    fail "the read program: $message"
  }
}

# The read bench's deck at one supply: the models and cells of the corner, the hierarchy of
# cells/wattsi.sp, the sequencer, and benches/read.sp with the program in the run's folder
proc agreement::read_deck {setup folder vdd} {
  global env
  variable root
  set lines [list "* model bench: the read bench's deck at $vdd V" \
    [string trimright [dict get $setup header]] ".param vdd=$vdd" \
    ".include [dict get $setup netlist]" \
    ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"]
  foreach line [split [blocks::slurp [file join $root cells wattsi.sp]] \n] {
    if {![regexp -nocase {^\s*\.include\s} $line]} { lappend lines $line }
  }
  lappend lines [string map [list {$ROOT} $root] [blocks::slurp [file join $root cells seq.sp]]]
  set body [split [blocks::slurp [file join $root benches read.sp]] \n]
  foreach line [lrange $body 1 end] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
      if {$path eq "cells/wattsi.sp"} continue
      if {[string match build/programs/read/* $path]} {
        set path [file join $folder program [file tail $path]]
      } else {
        set path [file join $root $path]
      }
      set line ".include $path"
    }
    # report time points and iterations too
    if {[regexp -nocase {^\s*rusage\s} $line]} { set line "rusage time totiter tranpoints" }
    lappend lines $line
  }
  blocks::flat_nodes [join $lines \n]\n [blocks::flat_cells [dict get $setup netlist]]
}

# The figures that benches/figures.tcl prints, as a dict
proc agreement::parse_figures {text what} {
  set figures {}
  foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
      if {![string is double -strict $value]} { fail "$what: $name '$value' is not a number" }
      dict set figures $name $value
    }
  }
  return $figures
}

# One whole-macro read run; returns its read access in ns
proc agreement::macro_read {setup folder vdd} {
  variable root
  set folder [file join $folder read_[label $vdd]]
  file mkdir $folder
  read_program [file join $folder program]
  set deck [read_deck $setup $folder $vdd]
  set old [pwd]
  cd $folder
  try {
    set log [blocks::ngspice $folder $deck {read.dat}]
    blocks::say_cost [format "whole-macro read at %.2f V" $vdd] $log
  } trap BLOCKS message {
    fail "the whole-macro read at $vdd V did not finish: $message"
  } finally {
    cd $old
  }
  set status [catch {exec tclsh [file join $root benches figures.tcl] read [file join $folder read.dat] \
    [file join $folder program program.txt] $vdd 2>@1} output]
  if {$status} { fail "the read figures at $vdd V: $output" }
  set figures [parse_figures $output "the read figures at $vdd V"]
  foreach name {t_access_ns unanswered_reads read_bit_errors} {
    if {![dict exists $figures $name]} { fail "the read figures at $vdd V give no $name" }
  }
  if {[dict get $figures unanswered_reads] != 0 || [dict get $figures read_bit_errors] != 0} {
    fail "the whole-macro read at $vdd V: [dict get $figures unanswered_reads] reads unanswered,\
      [dict get $figures read_bit_errors] bits wrong"
  }
  puts [format "model bench: whole-macro read at %.2f V, %.3f ns" $vdd [dict get $figures t_access_ns]]
  dict get $figures t_access_ns
}

# ---------------------------------------------------------------- model

# The model's read access at each supply, with the fit of the corner in hand
proc agreement::model_reads {folder corner fit} {
  variable root
  foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
  }
  set image [file join $folder agreement.vvp]
  file delete $image
  if {[catch {exec iverilog -g2012 -I $root -DCORNER="$corner" -o $image \
      [file join $root model agreement.sv] [file join $root model wattsi_model.sv] \
      [file join $root rtl seq.sv] 2>@1} message]} {
    fail "the model does not build: $message"
  }
  if {[catch {exec vvp -n $image +wattsi_fit=$fit 2>@1} output]} {
    fail "the model did not run: $output"
  }
  model_times $output
}

# "model_read_ns VDD = NS" lines: a dict of vdd -> ns; each line once, with its equation
proc agreement::model_times {text} {
  set times {}
  foreach line [split $text \n] {
    if {[regexp {^model_read_ns (\S+) = (\S+)$} $line -> vdd value]} {
      if {![string is double -strict $value] || $value <= 0} { fail "the model's read at $vdd V is '$value'" }
      if {[dict exists $times $vdd]} { fail "the model gave its read at $vdd V twice" }
      dict set times $vdd $value
    }
  }
  if {![regexp {\$finish called} $text]} { fail "the model's run did not reach its end" }
  return $times
}

# ---------------------------------------------------------------- agreement

# Largest |model - transistors| / transistors, in %, over the supplies of the transistor
# runs; each must have its model figure
proc agreement::worst_error {transistors model} {
  if {[dict size $transistors] == 0} { fail "no transistor figure" }
  set worst -1.0
  dict for {vdd measured} $transistors {
    set key ""
    dict for {candidate value} $model { if {abs($candidate - $vdd) < 1e-6} { set key $candidate } }
    if {$key eq ""} { fail "no model figure at $vdd V" }
    if {$measured <= 0} { fail "a read access of $measured ns at $vdd V" }
    set error [expr {100.0 * abs([dict get $model $key] - $measured) / $measured}]
    set worst [expr {max($worst, $error)}]
  }
  return $worst
}

proc agreement::say {name value} { puts [format "%s = %.6g" $name $value] }

proc agreement::main {arguments} {
  global env
  variable supplies
  if {[llength $arguments] == 2} {
    lassign $arguments folder corner
  } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
    set corner ""
  } else {
    fail "usage: tclsh model/bench.tcl FOLDER CORNER (or under signoff, none)"
  }
  set folder [file normalize $folder]
  set setup [blocks::setup [file join $folder blocks] $corner]
  set corner [dict get $setup name]
  puts "model bench: corner $corner, [dict get $setup temp] C"

  # the model first, so that its fit stands even where a whole-macro run stops
  blocks::run [file join $folder blocks] $corner
  set fit_path [file join $folder fit.txt]
  set fitted [fit::fit [fit::read_blocks [file join $folder blocks blocks.txt]]]
  fit::write_fit $fit_path $fitted "the block benches at $corner"
  set loosest 0.0
  dict for {name entry} $fitted { set loosest [expr {max($loosest, [lindex $entry 2])}] }
  set model [model_reads $folder $corner $fit_path]

  # every supply is run, so that the log compares those that finish even when one stops
  set transistors {}
  set stopped {}
  foreach vdd $supplies {
    set key [format %.2f $vdd]
    if {![dict exists $model $key]} { fail "the model gave no read at $vdd V" }
    if {[catch {macro_read $setup $folder $vdd} measured]} {
      puts $measured
      lappend stopped $vdd
      continue
    }
    dict set transistors $vdd $measured
    puts [format "model bench: at %.2f V the model reads in %.3f ns, the transistors in %.3f ns (%+.1f %%)" \
      $vdd [dict get $model $key] $measured [expr {100.0 * ([dict get $model $key] - $measured) / $measured}]]
  }
  if {[llength $stopped] > 0} {
    fail "no agreement figure: the whole-macro read at [join $stopped { and }] V did not finish"
  }
  foreach vdd $supplies {
    set measured [dict get $transistors $vdd]
    set predicted [dict get $model [format %.2f $vdd]]
    say t_read_ns_[label $vdd] $measured
    say model_read_ns_[label $vdd] $predicted
    say read_error_pct_[label $vdd] [expr {100.0 * ($predicted - $measured) / $measured}]
  }
  say fit_worst_pct [expr {100.0 * $loosest}]
  say read_error_pct [worst_error $transistors $model]
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {agreement::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
