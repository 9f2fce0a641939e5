# Write energy breakdown

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] program.tcl]

namespace eval energy {
  # the instance that makes VDDP; its VDDP pin is the net itself and is never split
  variable header xheader

  # subcircuits whose instances get their own supply sources, and the nets split
  variable split_cells {wattsi core}
  variable supplies {vdd vddp}

  # block names for the table, by instance path; others keep their path
  variable labels {
    xcore.xarray     "array"
    xcore.xprerow    "precharge row"
    xcore.xwlsense   "wordline sense"
    xwdriver         "write drivers"
    xoutlatch        "output latches and detectors"
    xctree           "completion trees"
    xctrl            "controller"
    xdecoder         "decoder"
    xiso             "isolation"
    xseq             "sequencer"
    xheader          "header and decap"
  }

  variable phases {drive {wordline pulse} precharge read-back {return precharge}}

  # floor: the part of a current that persists for at least this long, on a grid fine
  # against the kit's fastest edges; a gate's edge at tt lasts 0.1 to 0.3 ns
  variable floor_window 0.5e-9
  variable grid_step 2e-12
}

proc energy::fail {message} {
  return -code error -errorcode ENERGY "energy: $message"
}

# Lines of a SPICE file with every .include read in place, paths taken from the file's
# own folder, and $ROOT set to the project's root
proc energy::flatten {path root} {
  if {![file readable $path]} { fail "no netlist $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  set lines {}
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
      set lines [concat $lines [flatten [file join [file dirname $path] $name] $root]]
      continue
    }
    lappend lines [string map [list {$ROOT} $root] $line]
  }
  return $lines
}

# Continuation lines joined to the line they continue
proc energy::join_continuations {lines} {
  set out {}
  foreach line $lines {
    if {[string index $line 0] eq "+" && [llength $out] > 0} {
      lset out end "[lindex $out end] [string range $line 1 end]"
    } else {
      lappend out $line
    }
  }
  return $out
}

# One subcircuit with each instance's supply pins fed through its own 0 V source, named
# vsupply_NET_INSTANCE, from the net of the same name. Returns the lines and the
# {net instance cell} of each source.
proc energy::split_supplies {lines cell} {
  variable supplies
  variable header
  set out {}
  set sources {}
  set inside 0
  set found 0
  foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
      set inside 1
      set found 1
      lappend out $line
      continue
    }
    if {$inside && $first eq ".ends"} { set inside 0 }
    if {!$inside || ![string match x* $first]} {
      lappend out $line
      continue
    }
    set instance $first
    if {[string first = [lindex $words end]] >= 0} { fail "$cell: $instance takes parameters, which the split cannot read" }
    if {[string first _ $instance] >= 0} { fail "$cell: instance name $instance holds an underscore" }
    set nodes [lrange $words 1 end-1]
    set made {}
    set renamed {}
    foreach node $nodes {
      set net [string tolower $node]
      if {$net in $supplies && !($cell eq "wattsi" && $instance eq $header && $net eq "vddp")} {
        set node ${net}_$instance
        if {$net ni $made} { lappend made $net }
      }
      lappend renamed $node
    }
    lappend out [join [concat [list [lindex $words 0]] $renamed [list [lindex $words end]]] " "]
    foreach net $made {
      lappend out "vsupply_${net}_$instance $net ${net}_$instance 0"
      lappend sources [list $net $instance [string tolower [lindex $words end]]]
    }
  }
  if {!$found} { fail "no subcircuit $cell in the netlist" }
  if {[llength $sources] == 0} { fail "$cell: no instance has a supply pin" }
  list $out $sources
}

# Writes text to path unless the file already holds it, so that make sees no change
proc energy::write_if_changed {path text} {
  if {[file readable $path]} {
    set channel [open $path r]
    set old [read $channel]
    close $channel
    if {$old eq $text} return
  }
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# The macro's netlist with split supplies, the .save lines of the sources' currents, and
# the control lines that name them for wrdata, as i_NET_PATH with PATH joined by _
proc energy::netlist {root folder} {
  variable split_cells
  variable header
  set lines [join_continuations [flatten [file join $root cells wattsi.sp] $root]]
  set all_sources {}
  foreach cell $split_cells {
    lassign [split_supplies $lines $cell] lines sources
    dict set all_sources $cell $sources
  }
  if {[lsearch -index 1 [dict get $all_sources wattsi] $header] < 0} {
    fail "wattsi has no instance $header"
  }

  # instance paths below the top: a split cell's sources sit in each instance of it
  set saves {}
  set descended {}
  foreach source [dict get $all_sources wattsi] {
    lassign $source net instance child
    lappend saves [list $net $instance "v.xw.vsupply_${net}_$instance"]
    if {$child ne "wattsi" && [dict exists $all_sources $child] && $instance ni $descended} {
      lappend descended $instance
      foreach inner [dict get $all_sources $child] {
        lassign $inner inner_net inner_instance
        lappend saves [list $inner_net "${instance}_$inner_instance" "v.xw.$instance.vsupply_${inner_net}_$inner_instance"]
      }
    }
  }

  set banner "* Generated by benches/energy.tcl from cells/wattsi.sp; do not edit."
  file mkdir $folder
  write_if_changed [file join $folder netlist.sp] [join [concat [list $banner \
    "* Every instance's VDD and VDDP pins are fed through 0 V sources."] $lines] "\n"]\n

  set text [list $banner]
  foreach save $saves { lappend text ".save i([lindex $save 2])" }
  write_if_changed [file join $folder save.sp] [join $text "\n"]\n

  set text [list $banner]
  set names {}
  foreach save $saves {
    lassign $save net path source
    set name "i_${net}_$path"
    lappend text "let $name = i($source)"
    lappend names $name
  }
  lappend text "let ivdd = i(vdd)" "let vdd = v(vdd)" "let vddp = v(xw.vddp)" \
    "let pren = v(xw.pren)" "let wlen = v(xw.wlen)" "let we = v(xw.we)" \
    "set wr_singlescale" "set wr_vecnames"
  set outputs {}
  for {set bit 0} {$bit < 16} {incr bit} { lappend outputs q$bit }
  lappend text "wrdata [file join $folder energy.dat] rr ra wr wa ready vdd ivdd vddp pren wlen we $outputs $names"
  write_if_changed [file join $folder dump.ctl] [join $text "\n"]\n
  return [llength $saves]
}

# The program: the last directed write of the write bench, then its two writes that flip
# all 16 bits, from the same preload, and both read back
proc program_energy {} {
  set preload {0x0000 0xFFFF 0x7FFF 0x8000 0x5555 0xAAAA 0x0000 0x0000
               0x0000 0x0000 0x0000 0x0000 0x0000 0x0000 0x0000 0x0000}
  set ops {{write 3 0xFFFF} {write 4 0xAAAA} {write 5 0x5555} {read 4 0xAAAA} {read 5 0x5555}}
  list $preload $ops
}

# Currents by block: a dict of label -> {net values}. A split instance's own source must
# carry what its inner ones do; the header's row is what it passes to VDDP less what the
# VDDP blocks draw, so its driver and the decap's charge.
proc energy::blocks {dump} {
  variable header
  variable labels
  set sources {}
  foreach name [dict keys $dump] {
    if {[regexp {^i_(vdd|vddp)_(x[a-z0-9]+(?:_x[a-z0-9]+)*)$} $name -> net path]} {
      lappend sources [list [string map {_ .} $path] $net]
    } elseif {[string match i_* $name]} {
      fail "cannot read the block current $name"
    }
  }
  if {[list $header vdd] ni $sources} {
    fail "the waveforms have no supply current of the header $header"
  }

  # a source with sources below it on the same net is checked, not counted
  set parents {}
  foreach source $sources {
    lassign $source path net
    set parent [join [lrange [split $path .] 0 end-1] .]
    if {$parent ne ""} { dict lappend parents [list $parent $net] $path }
  }
  set count [llength [figures::vector $dump time]]
  set result {}
  set vddp_sum [lrepeat $count 0.0]
  foreach source $sources {
    if {[dict exists $parents $source]} continue
    lassign $source path net
    set values [current $dump $net $path]
    if {$net eq "vddp"} { set vddp_sum [lmap a $vddp_sum b $values {expr {$a + $b}}] }
    if {$path eq $header} continue
    set label [expr {[dict exists $labels $path] ? [dict get $labels $path] : $path}]
    dict set result $label [list $net $values]
  }
  set header_values [lmap a [current $dump vdd $header] b $vddp_sum {expr {$a - $b}}]
  dict set result [header_label] [list vdd $header_values]
  list $result $sources $parents
}

proc energy::header_label {} {
  variable header
  variable labels
  expr {[dict exists $labels $header] ? [dict get $labels $header] : $header}
}

proc energy::current {dump net path} {
  figures::vector $dump i_${net}_[string map {. _} $path]
}

# Checks that the sources account for the whole supply: the VDD sources of the top level
# sum to the macro's supply current, and each split instance's source to its inner ones,
# as charges over the window, to 0.1 % of the supply's charge or 1 fC
proc energy::check_closure {dump sources parents from to} {
  set times [figures::vector $dump time]
  set total [expr {-[figures::integral $times [figures::vector $dump ivdd] $from $to]}]
  set tolerance [expr {max(1e-15, 1e-3 * abs($total))}]
  set sum 0.0
  foreach source $sources {
    lassign $source path net
    if {$net eq "vdd" && [string first . $path] < 0} {
      set sum [expr {$sum + [figures::integral $times [current $dump vdd $path] $from $to]}]
    }
  }
  if {abs($sum - $total) > $tolerance} {
    fail [format "the VDD sources carry %.4g C where the supply gives %.4g C" $sum $total]
  }
  dict for {key children} $parents {
    lassign $key parent net
    set own [figures::integral $times [current $dump $net $parent] $from $to]
    set inner 0.0
    foreach child $children {
      set inner [expr {$inner + [figures::integral $times [current $dump $net $child] $from $to]}]
    }
    if {abs($own - $inner) > $tolerance} {
      fail [format "%s draws %.4g C from %s but its blocks %.4g C" $parent $own $net $inner]
    }
  }
  return $total
}

# Phase edges of one write from the controller's signals: WR+, PRE- (PREN+), the first
# WLEN+, PRE+ (PREN-), PRE-, WLEN+, PRE+, WA-. A write without retry has exactly these.
proc energy::phase_edges {dump vdd from to} {
  set times [figures::vector $dump time]
  set half [expr {$vdd / 2}]
  foreach {name vector direction} {open pren rise close pren fall wordline wlen rise drive we rise} {
    set edges($name) {}
    foreach t [figures::crossings $times [figures::vector $dump $vector] $half $direction] {
      if {$t > $from && $t < $to} { lappend edges($name) $t }
    }
  }
  foreach name {open close wordline} {
    if {[llength $edges($name)] != 2} {
      fail [format "the write at %.4g s has %d %s edges where a write without retry has 2" \
              $from [llength $edges($name)] [dict get {open "PRE-" close "PRE+" wordline "WLEN+"} $name]]
    }
  }
  if {[llength $edges(drive)] != 1} {
    fail [format "the write at %.4g s has %d WE rises where a write without retry has 1" $from [llength $edges(drive)]]
  }
  set order [list $from [lindex $edges(open) 0] [lindex $edges(drive) 0] [lindex $edges(wordline) 0] \
                 [lindex $edges(close) 0] [lindex $edges(open) 1] [lindex $edges(wordline) 1] \
                 [lindex $edges(close) 1] $to]
  foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
    if {$b <= $a} { fail [format "the write at %.4g s has its controller's edges out of order" $from] }
  }
  list $from [lindex $edges(wordline) 0] [lindex $edges(close) 0] [lindex $edges(open) 1] \
      [lindex $edges(close) 1] $to
}

# Values on a uniform grid over [from, to]
proc energy::resample {times values from to step} {
  set count [expr {int(ceil(($to - $from) / $step))}]
  set grid {}
  set out {}
  set index 0
  set last [expr {[llength $times] - 1}]
  for {set k 0} {$k <= $count} {incr k} {
    set t [expr {min($from + $k * $step, $to)}]
    while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $t} { incr index }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t <= $t0} {
      lappend out $v0
    } elseif {$t >= $t1} {
      lappend out $v1
    } else {
      lappend out [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    lappend grid $t
  }
  list $grid $out
}

# Least (or greatest) value within half samples either side of each sample
proc energy::slide {values half kind} {
  set count [llength $values]
  set out {}
  set window {}
  set head 0
  set next 0
  for {set k 0} {$k < $count} {incr k} {
    while {$next < $count && $next <= $k + $half} {
      set v [lindex $values $next]
      while {[llength $window] > $head} {
        set back [lindex $values [lindex $window end]]
        if {($kind eq "min" && $back >= $v) || ($kind eq "max" && $back <= $v)} {
          set window [lrange $window 0 end-1]
        } else break
      }
      lappend window $next
      incr next
    }
    while {[lindex $window $head] < $k - $half} { incr head }
    lappend out [lindex $values [lindex $window $head]]
  }
  return $out
}

# The floor: the waveform opened and then closed by a window of the given length, so that
# every peak and every dip narrower than the window is cut to what persists around it
proc energy::floor_of {values step window} {
  set half [expr {max(1, int(round($window / $step / 2)))}]
  set opened [slide [slide $values $half min] $half max]
  slide [slide $opened $half max] $half min
}

# The breakdown of the write in [from, to]: a dict of label -> {phase energies (J)},
# floors -> label -> {phase floor energies}, lengths -> {phase lengths}, total, edges
proc energy::breakdown {dump vdd from to} {
  variable floor_window
  variable grid_step
  lassign [blocks $dump] currents sources parents
  check_closure $dump $sources $parents $from $to
  set edges [phase_edges $dump $vdd $from $to]
  set times [figures::vector $dump time]
  set supply [figures::vector $dump vdd]
  set result [dict create edges $edges]
  set total 0.0
  dict for {label item} $currents {
    lassign $item net values
    set power [lmap v $supply i $values {expr {$v * $i}}]
    set row {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
      set energy [figures::integral $times $power $start $end]
      lappend row $energy
      set total [expr {$total + $energy}]
    }
    dict set result blocks $label $row

    # the header's row is the decap's exchange with the other blocks, and has no floor
    if {$label eq [header_label]} continue
    lassign [resample $times $power $from $to $grid_step] grid sampled
    set floor [floor_of $sampled $grid_step $floor_window]
    dict set result floors $label [lmap start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
      figures::integral $grid $floor $start $end
    }]
  }

  # the floor at the supply pin, behind the header and the decap
  set power [lmap v $supply i [figures::vector $dump ivdd] {expr {-$v * $i}}]
  lassign [resample $times $power $from $to $grid_step] grid sampled
  set floor [floor_of $sampled $grid_step $floor_window]
  dict set result pin_floor [lmap start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
    figures::integral $grid $floor $start $end
  }]
  dict set result lengths [lmap start [lrange $edges 0 end-1] end [lrange $edges 1 end] {expr {$end - $start}}]
  dict set result total $total
  return $result
}

# Every write that flips all 16 bits, as {index from to}: from WR+ to WA-
proc energy::flip_windows {dump operations vdd} {
  set times [figures::vector $dump time]
  set starts [figures::crossings $times [figures::vector $dump wr] [expr {$vdd / 2}] rise]
  set ends [figures::crossings $times [figures::vector $dump wa] [expr {$vdd / 2}] fall]
  set windows {}
  set index 0
  foreach operation $operations {
    if {[lindex $operation 0] ne "write"} continue
    if {[lindex $operation 3]} {
      if {$index >= [llength $starts] || $index >= [llength $ends]} { fail "write [expr {$index + 1}] never completed" }
      set from [lindex $starts $index]
      set to [lindex $ends $index]
      if {$to <= $from} { fail "write [expr {$index + 1}]: WA falls before WR rises" }
      lappend windows [list $index $from $to]
    }
    incr index
  }
  if {[llength $windows] == 0} { fail "the program has no write that flips every bit" }
  return $windows
}

# pJ to three places, with no sign on a zero
proc energy::pj {joules} {
  set text [format %.3f [expr {$joules * 1e12}]]
  if {$text eq "-0.000"} { return 0.000 }
  return $text
}

# The breakdown as a Markdown table, blocks by energy, a column a phase, then the floor
proc energy::table {result} {
  variable phases
  set lines {}
  lappend lines "| block | [join $phases { | }] | total | floor |"
  lappend lines "|---[string repeat {|---:} [expr {[llength $phases] + 2}]]|"
  set order {}
  dict for {label row} [dict get $result blocks] {
    lappend order [list $label [tcl::mathop::+ {*}$row]]
  }
  set column_totals [lrepeat [llength $phases] 0.0]
  set floor_totals [lrepeat [llength $phases] 0.0]
  foreach item [lsort -real -decreasing -index 1 $order] {
    lassign $item label sum
    set row [dict get $result blocks $label]
    set column_totals [lmap a $column_totals b $row {expr {$a + $b}}]
    if {![dict exists $result floors $label]} {
      lappend lines "| $label | [join [lmap e $row {pj $e}] { | }] | [pj $sum] | n/a |"
      continue
    }
    set floor [tcl::mathop::+ {*}[dict get $result floors $label]]
    lappend lines "| $label | [join [lmap e $row {pj $e}] { | }] | [pj $sum] | [pj $floor] |"
    set floor_totals [lmap a $floor_totals b [dict get $result floors $label] {expr {$a + $b}}]
  }
  lappend lines "| all | [join [lmap e $column_totals {pj $e}] { | }] | [pj [dict get $result total]] | [pj [tcl::mathop::+ {*}$floor_totals]] |"
  lappend lines "| floor of the blocks | [join [lmap e $floor_totals {pj $e}] { | }] | [pj [tcl::mathop::+ {*}$floor_totals]] | |"
  set pin [dict get $result pin_floor]
  lappend lines "| floor at the VDD pin | [join [lmap e $pin {pj $e}] { | }] | [pj [tcl::mathop::+ {*}$pin]] | |"
  lappend lines "| length (ns) | [join [lmap t [dict get $result lengths] {format %.3f [expr {$t * 1e9}]}] { | }] | [format %.3f [expr {([lindex [dict get $result edges] end] - [lindex [dict get $result edges] 0]) * 1e9}]] | |"
  join $lines "\n"
}

# The breakdown of every flipping write, and the index of the dearest in that list
proc energy::analyse {dump operations vdd} {
  set results {}
  set worst -1
  foreach window [flip_windows $dump $operations $vdd] {
    lassign $window index from to
    set result [breakdown $dump $vdd $from $to]
    dict set result write [expr {$index + 1}]
    if {$worst < 0 || [dict get $result total] > [dict get [lindex $results $worst] total]} {
      set worst [llength $results]
    }
    lappend results $result
  }
  list $results $worst
}

# Reads the waveforms and the program, checks the reads, and prints every flipping write's
# energy and the breakdown of the dearest one
proc energy::report {dump_path program_path vdd} {
  if {![string is double -strict $vdd] || $vdd <= 0} { fail "VDD '$vdd' is not a supply voltage" }
  set dump [figures::from_ready [figures::read_dump $dump_path] $vdd]
  set operations [figures::read_program $program_path]
  set reads [figures::read_errors $dump $operations $vdd]
  if {[dict get $reads bit_errors] != 0 || [dict get $reads bits_read] == 0} {
    fail "the read-back of the written words has [dict get $reads bit_errors] bit errors in [dict get $reads bits_read] bits"
  }
  lassign [analyse $dump $operations $vdd] results worst
  foreach result $results {
    figures::say write[dict get $result write]_e_pj [expr {[dict get $result total] * 1e12}]
  }
  set result [lindex $results $worst]
  set edges [dict get $result edges]
  figures::say e_write_pj [expr {[dict get $result total] * 1e12}]
  figures::say t_window_ns [expr {([lindex $edges end] - [lindex $edges 0]) * 1e9}]
  puts ""
  puts "Write [dict get $result write], energy from VDD in pJ:"
  puts ""
  puts [table $result]
}

proc energy::main {arguments} {
  set command [lindex $arguments 0]
  switch -- $command {
    netlist {
      if {[llength $arguments] != 3} { fail "usage: tclsh benches/energy.tcl netlist ROOT FOLDER" }
      set count [netlist [file normalize [lindex $arguments 1]] [lindex $arguments 2]]
      puts "energy.tcl: netlist with $count supply sources written to [lindex $arguments 2]"
    }
    program {
      if {[llength $arguments] != 2} { fail "usage: tclsh benches/energy.tcl program FOLDER" }
      # files left as they were keep their time, so that make reruns nothing
      set folder [lindex $arguments 1]
      set scratch $folder.new
      file delete -force $scratch
      write_program energy $scratch
      file mkdir $folder
      foreach path [glob -directory $scratch *] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        write_if_changed [file join $folder [file tail $path]] $text
      }
      file delete -force $scratch
      puts "energy.tcl: program written to $folder"
    }
    table {
      if {[llength $arguments] != 4} { fail "usage: tclsh benches/energy.tcl table DUMP PROGRAM VDD" }
      report {*}[lrange $arguments 1 end]
    }
    default { fail "usage: tclsh benches/energy.tcl netlist|program|table ..." }
  }
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {energy::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
