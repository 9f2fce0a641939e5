# Stand-in for benches/figures.tcl in the review_runs tests
#
# Prints the waveform file it is given as its figures, after a line naming its procedure and
# supply; a file holding "stop" ends it as figures.tcl ends on an error, after the lines before.

lassign $argv procedure dump program vdd
puts "procedure_$procedure = $vdd"
set channel [open $dump r]
while {[gets $channel line] >= 0} {
  if {$line eq "stop"} {
    puts stderr "figures: write 1 never completed"
    exit 1
  }
  puts $line
}
close $channel
