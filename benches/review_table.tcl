# Design-review table
#
#   tclsh benches/review_table.tcl DIR DECK/CORNER...
#
# Prints one Markdown row a run from DIR/DECK/CORNER/ngspice.log: the corner's supply and
# temperature (from the run's deck.sp) and every figure that benches/blocks/DECK.sp echoes
# ("name = number"). Exits 1, naming the run, on a missing log or a missing or non-numeric
# figure.

set blocks [file join [file dirname [info script]] blocks]
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc slurp {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc fail {message} {
  puts stderr "review_table: $message"
  exit 1
}

# the figures a deck echoes, in its order
proc figures_of {deck} {
  set names {}
  foreach {- name} [regexp -all -inline -line {^\s*echo\s+"([A-Za-z_][A-Za-z0-9_]*) = } [slurp $deck]] {
    lappend names $name
  }
  return $names
}

lassign $argv dir
set rows {}
foreach run [lrange $argv 1 end] {
  lassign [split $run /] deck corner
  set deckfile [file join $blocks $deck.sp]
  set log [file join $dir $run ngspice.log]
  if {![file readable $deckfile]} { fail "$run: no deck $deckfile" }
  if {![file readable $log]} { fail "$run: no log $log" }
  set names [figures_of $deckfile]
  if {$names eq {}} { fail "$run: $deckfile echoes no figure" }
  set text [slurp $log]
  set vdd ?; set temp ?
  set header [slurp [file join $dir $run deck.sp]]
  regexp -line {^\.param vdd=(\S+)} $header - vdd
  regexp -line {^\.temp (\S+)} $header - temp
  set cells {}
  foreach name $names {
    if {![regexp -line "^$name = (.*)\$" $text - value] || ![regexp $number [string trim $value]]} {
      fail "$run: no figure $name in $log"
    }
    lappend cells "$name = [string trim $value]"
  }
  lappend rows "| $deck | $corner | $vdd | $temp | [join $cells {, }] |"
}

puts "| deck | corner | VDD (V) | T (C) | figures |"
puts "|---|---|---|---|---|"
puts [join $rows \n]
