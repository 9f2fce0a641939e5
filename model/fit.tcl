# Model parameter fit
#
# Fits the model's terms at one corner to the figures of its block benches
# (model/blocks.tcl, one value a supply): each delay on the alpha-power law
# t = K VDD / (VDD - VT)^ALPHA, each current on I = K (VDD - VT)^ALPHA, and the bitline's
# capacitance and the trips as straight lines A + B VDD. It writes the fit as text, which
# the model reads with +wattsi_fit=FILE, and from the fits of every corner the model's
# default include.
# Usage: tclsh model/fit.tcl BLOCKS FIT
#        tclsh model/fit.tcl --include INCLUDE CORNER=FIT ...

namespace eval fit {
  # name, kind, and its value at one supply from the block figures (ns, uA, fF, V)
  variable terms {
    REQUEST    delay   {$request}
    ACK        delay   {$ack}
    CLOSE      delay   {$close}
    PRE_ON     delay   {$pre_on}
    RELEASE    delay   {$release}
    WSTART     delay   {$wstart}
    PULSE_ON   delay   {$pulse_on}
    PULSE_OFF  delay   {$pulse_off}
    WPRE_ON    delay   {$wpre_on}
    READBACK   delay   {$readback}
    WACK       delay   {$wack}
    WCLOSE     delay   {$wclose}
    WPRE_END   delay   {$wpre_end}
    WRELEASE   delay   {$wrelease}
    WORDLINE   delay   {$row - $cbl * ($vdd - $vr) / $icell}
    TREE       delay   {$tree}
    PDONE_READ delay   {$pdone_read}
    WLUP       delay   {$wlup}
    WLDN       delay   {$wldn}
    WEBUF      delay   {$drive - $cbl * ($vdd - $vr) / $idrive}
    DRIVE_TREE delay   {$drive_done - $drive}
    PREBUF     delay   {$pre0 - $cbl * $vpdone / $ipre}
    CELL       current {$icell}
    DRIVE      current {$idrive}
    PRE        current {$ipre}
    CBL        line    {$cbl}
    VR         line    {$vr / $vdd}
    VPDONE     line    {$vpdone / $vdd}
  }
}

proc fit::fail {message} {
  return -code error -errorcode FIT "fit: $message"
}

# Block figures: a dict of vdd -> name -> value, from "VDD NAME VALUE" lines
proc fit::read_blocks {path} {
  if {![file readable $path]} { fail "no block figures $path" }
  set channel [open $path r]
  set figures {}
  set number 0
  while {[gets $channel line] >= 0} {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set words [regexp -all -inline {\S+} $line]
    lassign $words vdd name value
    if {[llength $words] != 3 || ![string is double -strict $vdd] || $vdd <= 0
        || ![regexp {^[a-z_0-9]+$} $name] || ![string is double -strict $value]} {
      close $channel
      fail "$path:$number: cannot read '$line'"
    }
    if {[dict exists $figures $vdd $name]} {
      close $channel
      fail "$path:$number: $name at $vdd V given twice"
    }
    dict set figures $vdd $name $value
  }
  close $channel
  if {[dict size $figures] < 3} { fail "$path: figures at [dict size $figures] supplies, where a fit needs three or more" }
  return $figures
}

# Each term's value at each supply: a dict of term -> list of {vdd value}
proc fit::values {figures} {
  variable terms
  set values {}
  foreach vdd [lsort -real [dict keys $figures]] {
    set known [dict get $figures $vdd]
    foreach {name kind expression} $terms {
      set status [catch {apply [list {vdd known expression} {
        dict with known {}
        expr $expression
      }] $vdd $known $expression} value]
      if {$status} { fail "$name at $vdd V: $value" }
      if {![string is double -strict $value]} { fail "$name at $vdd V is not a number" }
      if {$kind ne "line" && $value <= 0} {
        fail "$name at $vdd V is [format %.4g $value], where its law needs a positive value"
      }
      dict lappend values $name [list $vdd $value]
    }
  }
  return $values
}

# Least squares of z = a + s x: returns {a s residual}
proc fit::regression {xs zs} {
  set n [llength $xs]
  set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
  set mz [expr {[tcl::mathop::+ {*}$zs] / double($n)}]
  set sxx 0.0
  set sxz 0.0
  foreach x $xs z $zs {
    set sxx [expr {$sxx + ($x - $mx) ** 2}]
    set sxz [expr {$sxz + ($x - $mx) * ($z - $mz)}]
  }
  if {$sxx <= 0} { fail "a fit needs two or more distinct supplies" }
  set s [expr {$sxz / $sxx}]
  set a [expr {$mz - $s * $mx}]
  set residual 0.0
  foreach x $xs z $zs { set residual [expr {$residual + ($z - $a - $s * $x) ** 2}] }
  list $a $s $residual
}

# Alpha-power law through points {vdd value}: VT on a 1 mV grid from 0 to 50 mV below the
# lowest supply, K and ALPHA by least squares in the logarithms. Returns {K VT ALPHA}.
proc fit::law {kind points} {
  set lowest [tcl::mathfunc::min {*}[lmap p $points {lindex $p 0}]]
  set best {}
  for {set mv 0} {$mv <= round(1000 * $lowest) - 50} {incr mv} {
    set vt [expr {$mv / 1000.0}]
    set xs {}
    set zs {}
    foreach point $points {
      lassign $point vdd value
      lappend xs [expr {log($vdd - $vt)}]
      lappend zs [expr {$kind eq "delay" ? log($value / $vdd) : log($value)}]
    }
    lassign [regression $xs $zs] a s residual
    if {$best eq "" || $residual < [lindex $best 0]} { set best [list $residual $a $s $vt] }
  }
  lassign $best residual a s vt
  list [expr {exp($a)}] $vt [expr {$kind eq "delay" ? -$s : $s}]
}

proc fit::evaluate {kind parameters vdd} {
  lassign $parameters k vt alpha
  switch $kind {
    delay { expr {$k * $vdd / pow($vdd - $vt, $alpha)} }
    current { expr {$k * pow($vdd - $vt, $alpha)} }
    line { expr {$k + $vt * $vdd} }
  }
}

# Every term's fit: a dict of term -> {kind {K VT ALPHA} worst}, the worst being the largest
# relative distance of the fit from a figure
proc fit::fit {figures} {
  variable terms
  set values [values $figures]
  set result {}
  foreach {name kind expression} $terms {
    set points [dict get $values $name]
    if {$kind eq "line"} {
      lassign [regression [lmap p $points {lindex $p 0}] [lmap p $points {lindex $p 1}]] a b
      set parameters [list $a $b 0]
    } else {
      set parameters [law $kind $points]
    }
    set worst 0.0
    foreach point $points {
      lassign $point vdd value
      set error [expr {abs([evaluate $kind $parameters $vdd] / $value - 1.0)}]
      set worst [expr {max($worst, $error)}]
    }
    dict set result $name [list $kind $parameters $worst]
  }
  return $result
}

proc fit::write_fit {path result source} {
  set lines [list "# wattsi model fit, written by model/fit.tcl from $source; do not edit" \
    "# NAME KIND K VT ALPHA (a line: A B 0), in ns, uA, fF and V; worst distance of the fit from a figure"]
  dict for {name entry} $result {
    lassign $entry kind parameters worst
    lassign $parameters p1 p2 p3
    lappend lines [format "%-10s %-7s %.6e %.6e %.6e  # %.2f %%" $name $kind $p1 $p2 $p3 [expr {100 * $worst}]]
  }
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
}

# A fit file: a dict of term -> {kind {K VT ALPHA}}; every term must be there once
proc fit::read_fit {path} {
  variable terms
  if {![file readable $path]} { fail "no fit $path" }
  set channel [open $path r]
  set result {}
  set number 0
  while {[gets $channel line] >= 0} {
    incr number
    set line [string trim [lindex [split $line #] 0]]
    if {$line eq ""} continue
    set words [regexp -all -inline {\S+} $line]
    lassign $words name kind p1 p2 p3
    if {[llength $words] != 5 || $kind ni {delay current line}
        || ![string is double -strict $p1] || ![string is double -strict $p2] || ![string is double -strict $p3]} {
      close $channel
      fail "$path:$number: cannot read '$line'"
    }
    if {[dict exists $result $name]} {
      close $channel
      fail "$path:$number: $name given twice"
    }
    dict set result $name [list $kind [list $p1 $p2 $p3]]
  }
  close $channel
  foreach {name kind expression} $terms {
    if {![dict exists $result $name]} { fail "$path has no $name" }
    if {[lindex [dict get $result $name] 0] ne $kind} { fail "$path: $name is not a $kind" }
  }
  return $result
}

# The model's default include: the fit of every corner
proc fit::write_include {path corners} {
  set lines [list "// Default fit of the model's terms at each corner, written by model/fit.tcl from the" \
    "// block benches (make -f model/model.mk model-parameters); do not edit." "" \
    "task automatic default_fit(input string corner);"]
  set keyword "if"
  foreach {corner file} $corners {
    lappend lines "  $keyword (corner == \"$corner\") begin"
    dict for {name entry} [read_fit $file] {
      lassign $entry kind parameters
      lappend lines [format "    set_term(\"%s\", %.6e, %.6e, %.6e);" $name {*}$parameters]
    }
    set keyword "end else if"
  }
  lappend lines "  end else \$fatal(1, \"wattsi_model: no fit at corner %s\", corner);" "endtask"
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
}

proc fit::main {arguments} {
  if {[lindex $arguments 0] eq "--include"} {
    if {[llength $arguments] < 3} { fail "usage: tclsh model/fit.tcl --include INCLUDE CORNER=FIT ..." }
    set corners {}
    foreach pair [lrange $arguments 2 end] {
      if {![regexp {^(\w+)=(.+)$} $pair -> corner file]} { fail "cannot read '$pair' as CORNER=FIT" }
      lappend corners $corner $file
    }
    write_include [lindex $arguments 1] $corners
    puts "fit: default include [lindex $arguments 1] for [join [dict keys $corners] {, }]"
    return
  }
  if {[llength $arguments] != 2} { fail "usage: tclsh model/fit.tcl BLOCKS FIT" }
  lassign $arguments blocks path
  set result [fit [read_blocks $blocks]]
  write_fit $path $result $blocks
  dict for {name entry} $result {
    lassign $entry kind parameters worst
    puts [format "fit: %-10s %-7s %10.4g %7.3f %6.3f  within %.2f %%" $name $kind {*}$parameters [expr {100 * $worst}]]
  }
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
  if {[catch {fit::main $argv} message]} {
    puts stderr $message
    exit 1
  }
}
