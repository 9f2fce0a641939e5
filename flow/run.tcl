# Sequencer flow

set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
source [file join $flow figures.tcl]

proc stop {message} {
  puts stderr "flow: $message"
  exit 1
}

# tools
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)/platforms/ihp-sg13g2]} {
  stop "FLOW_HOME does not hold the stock flow with the ihp-sg13g2 platform"
}
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} { stop "$tool is not installed" }
}

# fresh work folder under build/
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set design [list DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$work NUM_CORES=2]

# run the stock flow, echoing each stage
puts "flow: stock flow on rtl/seq.sv, log in build/flow/flow.log"
set channel [open |[list make -C $env(FLOW_HOME) {*}$design finish 2>@1] r]
set output [open $log w]
while {[gets $channel line] >= 0} {
  puts $output $line
  if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} { puts "flow: $stage" }
}
close $output
if {[catch {close $channel} message]} { stop "the stock flow failed: see $log" }

# library of each corner, as the flow read it
set results [file join $work results ihp-sg13g2 wattsi_seq base]
set reports [file join $work reports ihp-sg13g2 wattsi_seq base]
set logs [file join $work logs ihp-sg13g2 wattsi_seq base]
foreach corner {slow fast} {
  set name [string toupper $corner]_LIB_FILES
  if {[catch {exec make -s -C $env(FLOW_HOME) {*}$design print-$name} printed]} {
    stop "no $name: $printed"
  }
  if {![regexp "$name: (\\S+)" $printed -> library] || ![file readable $library]} {
    stop "no $corner Liberty in '$printed'"
  }
  set libraries($corner) $library
}

# time each corner alone
foreach corner {slow fast} {
  puts "flow: timing at $corner ([file tail $libraries($corner)])"
  set env(WATTSI_ODB) [file join $results 6_final.odb]
  set env(WATTSI_SPEF) [file join $results 6_final.spef]
  set env(WATTSI_SDC) [file join $flow constraint.sdc]
  set env(WATTSI_LIB) $libraries($corner)
  set env(WATTSI_CORNER) $corner
  set report [file join $work sta_$corner.txt]
  if {[catch {exec openroad -no_init -exit [file join $flow sta.tcl] > $report 2>@1}]} {
    stop "timing at $corner failed: see $report"
  }
}

# figures
if {[catch {
  flowfig::main [list [file join $work sta_slow.txt] [file join $work sta_fast.txt] \
    [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
} message]} {
  stop $message
}
