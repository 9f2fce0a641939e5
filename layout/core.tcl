# wattsi core layout

# fixed cell names, no background checking
random seed 1
drc off
snap internal

# paint one layer over a box in um
proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# label a port on metal
proc terminal {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

# cut tiles: the kit's output puts one 0.19 um via in a 0.21 x 0.29 um tile
proc via {layer x y {dir v}} {
  if {$dir eq "v"} {
    rect $layer [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
  } else {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
  }
}

# one device cell per size from the kit's generator, gate contacts drawn here
array set made {}
proc device {type w l args} {
  global made editing
  set key "$type $w $l $args"
  if {![info exists made($key)]} {
    set here $editing
    load scratch_devices
    set before [cellname list children scratch_devices]
    box 0 0 0 0
    magic::gencell sg13g2::$type dev[array size made] w $w l $l nf 1 \
      topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
    foreach cell [cellname list children scratch_devices] {
      if {[lsearch $before $cell] < 0} { set made($key) $cell }
    }
    load $here
  }
  return $made($key)
}

# edit a cell, remembering which
proc edit {name} {
  global editing
  set editing $name
  load $name
}

# place a cell with its origin at x y
proc place {cell x y {orient 0}} {
  getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# x from the centre of a column, and a box drawn on both sides of it, a to b from the centre
proc x {dx} {
  global X0
  return [expr {$X0 + $dx}]
}
proc side {sign a b y1 y2} {
  set p [x [expr {$sign * $a}]]
  set q [x [expr {$sign * $b}]]
  box [expr {min($p, $q)}]um ${y1}um [expr {max($p, $q)}]um ${y2}um
}
proc pair {layer a b y1 y2} {
  foreach sign {-1 1} {
    side $sign $a $b $y1 $y2
    paint $layer
  }
}

set W 2.78
set H 2.53
set T 0.8
set X0 [expr {$W / 2}]

# ---------------------------------------------------------------- bitcell
# Left-right symmetric, so BL and BLB see the same devices and wires. NMOS on the wordline
# side share one active (BL, q, VSS, qb, BLB); the PMOS share VDD. The cross-couple lands on
# two poly pads in the gap, q low and qb high, each pulled 0.135 um off its gate line to
# clear the other side's drain wire.
edit bitcell_parts
set pg [device sg13_lv_nmos 0.40 0.13 botc 1]
set pd [device sg13_lv_nmos 0.60 0.13]
set pu [device sg13_lv_pmos 0.15 0.30]
foreach sign {-1 1} {
  place $pg [x [expr {$sign * 0.88}]] 0.565
  place $pd [x [expr {$sign * 0.37}]] 0.76
  place $pu [x [expr {$sign * 0.37}]] 2.13
}

# shared VSS contact and gate lines
rect ndiffc [x -0.195] 0.53 [x 0.195] 0.99
pair poly 0.305 0.435 1.0 1.95

# cross-couple: q to the right gate low in the gap, qb to the left gate high
rect poly [x 0.035] 1.13 [x 0.335] 1.43
rect polycont [x 0.105] 1.20 [x 0.265] 1.36
rect poly [x -0.335] 1.61 [x -0.035] 1.91
rect polycont [x -0.265] 1.68 [x -0.105] 1.84
pair metal1 0.495 0.755 0.53 2.21
rect metal1 [x -0.755] 1.20 [x 0.315] 1.36
rect metal1 [x -0.315] 1.68 [x 0.755] 1.84

# supplies: VDD rail shared with the mirrored row, VSS on metal 2
rect metal1 [x -0.13] 2.05 [x 0.13] $H
rect metal1 0 2.39 $W $H
rect metal2 [x -0.1] 0 [x 0.1] $H
via via1 [x 0] 0.76
rect nwell 0 1.52 $W $H

# wordline rail
rect metal1 0 0.16 $W 0.32

# bitlines, jogged in to 0.6 um from the centre: the VSS line shields BL from BLB, and the
# bitlines of neighbouring columns lie 1.38 um apart
pair metal1 1.005 1.265 0.50 0.85
foreach sign {-1 1} { via via1 [x [expr {$sign * 1.135}]] 0.66 }
pair metal2 0.5 1.24 0.56 0.76
pair metal2 0.5 0.7 0 $H

# flatten; then keep the q and qb contacts to the pass gate's width, and stop the pull-down's
# wider active 0.07 um short of the pass gate's poly
flatten -nolabels bitcell
edit bitcell
foreach sign {-1 1} {
  side $sign 0.745 0.775 0.86 1.06
  erase ndiff
  side $sign 0.545 0.705 0.79 0.99
  erase ndiffc
  paint ndiff
  paint metal1
}

# ---------------------------------------------------------------- array tap
# substrate tie to the VSS line and n-well tie to the VDD rail, one of each a row
edit arraytap
rect metal1 0 0.16 $T 0.32
rect metal1 0 2.39 $T $H
rect nwell 0 1.52 $T $H
rect metal2 0.3 0 0.5 $H
rect psd 0.23 0.46 0.57 1.06
rect psc 0.32 0.68 0.48 0.84
rect metal1 0.25 0.50 0.55 1.0
via via1 0.4 0.76
rect nsd 0.225 1.955 0.575 2.305
rect nsc 0.32 2.05 0.48 2.21
rect metal1 0.27 2.05 0.53 $H

# ---------------------------------------------------------------- precharge column
# PL and PR share the VDDP contact; PE sits above; one poly pad joins the three gates
edit precharge
set pl [device sg13_lv_pmos 0.60 0.13]
set pe [device sg13_lv_pmos 0.30 0.13]
place $pl [x -0.255] 1.41
place $pl [x 0.255] 1.41
place $pe [x 0] 2.30

# gates, to the precharge line on metal 1
rect poly [x -0.405] 1.78 [x 0.405] 2.08
pair polycont 0.175 0.335 1.85 2.01
rect metal1 0 1.85 $W 2.01

# VDDP rail and the shared source
rect metal1 0 0.35 $W 0.65
rect metal1 [x -0.13] 0.35 [x 0.13] 1.64
rect nwell 0 0.80 $W 2.90

# bitlines: the drains of PL and PR, and PE's two sides
pair metal2 0.5 0.7 0 2.45
foreach sign {-1 1} { via via1 [x [expr {$sign * 0.6}]] 1.41 }
pair metal1 0.385 0.745 2.22 2.38
foreach sign {-1 1} { via via1 [x [expr {$sign * 0.6}]] 2.30 h }

# n-well tie to VDDP above each array tap
edit prechargetap
rect metal1 0 1.85 $T 2.01
rect metal1 0 0.35 $T 0.65
rect nwell 0 0.80 $T 2.90
rect nsd 0.225 1.235 0.575 1.585
rect nsc 0.32 1.33 0.48 1.49
rect metal1 0.27 0.35 0.53 1.56

# ---------------------------------------------------------------- logic gates
# A gate is a row of columns at a fixed pitch, one input each: an NMOS at y 1.2 and a PMOS
# at y 4.16 on one poly line, with the input pad between them at y 2.40. Each column lists
# its input, then width, left and right net of the NMOS and of the PMOS. Y is the output,
# brought to a pin at the right end; VSS and VDDP go to the rails; any other net joins the
# two facing contacts of neighbouring columns.
set yn 1.2
set yp 4.16
set yin 2.40
set hrow 5.8
array set cellwidth {}
array set cellpins {}
proc contact {w} {
  if {$w < 0.3} { return [list 0.285 0.08] }
  return [list 0.255 [expr {$w / 2 - 0.07}]]
}
proc gate {name pitch cols} {
  global yn yp yin hrow cellwidth cellpins
  edit $name
  set pins {}
  set last [expr {0.55 + ([llength $cols] - 1) * $pitch}]
  set xout [expr {$last + 0.75}]
  set width [expr {$xout + 0.35}]

  # rails and well
  rect metal1 0 0 $width 0.30
  rect metal1 0 5.5 $width $hrow
  rect nwell 0 2.3 $width $hrow
  array unset inner
  set outn {}
  set outp {}
  set i 0
  foreach col $cols {
    lassign $col in nw nl nr pw pl pr
    set xc [expr {0.55 + $i * $pitch}]

    # devices on one gate line, and the input pad
    place [device sg13_lv_nmos $nw 0.13] $xc $yn
    place [device sg13_lv_pmos $pw 0.13] $xc $yp
    rect poly [expr {$xc - 0.065}] [expr {$yn + $nw / 2 + 0.1}] [expr {$xc + 0.065}] [expr {$yp - $pw / 2 - 0.1}]
    rect poly [expr {$xc - 0.15}] [expr {$yin - 0.15}] [expr {$xc + 0.15}] [expr {$yin + 0.15}]
    rect polycont [expr {$xc - 0.08}] [expr {$yin - 0.08}] [expr {$xc + 0.08}] [expr {$yin + 0.08}]
    rect metal1 [expr {$xc - 0.22}] [expr {$yin - 0.105}] [expr {$xc + 0.22}] [expr {$yin + 0.105}]
    via via1 $xc $yin h
    lappend pins [list $in $xc $yin]

    # each contact by its net
    foreach row {n p} w [list $nw $pw] nets [list [list $nl $nr] [list $pl $pr]] {
      lassign [contact $w] dx hc
      set yc [expr {$row eq "n" ? $yn : $yp}]
      foreach net $nets side {-1 1} {
        set cx [expr {$xc + $side * $dx}]
        set x1 [expr {$cx - 0.13}]
        set x2 [expr {$cx + 0.13}]
        switch -- $net {
          VSS  { rect metal1 $x1 0.3 $x2 [expr {$yc + $hc}] }
          VDDP { rect metal1 $x1 [expr {$yc - $hc}] $x2 5.5 }
          Y {
            if {$row eq "n"} {
              rect metal1 $x1 [expr {$yc - $hc}] $x2 2.11
              lappend outn $cx
            } else {
              rect metal1 $x1 2.685 $x2 [expr {$yc + $hc}]
              lappend outp $cx
            }
          }
          default { lappend inner($row,$net) $cx }
        }
      }
    }
    incr i
  }

  # series nodes between neighbouring columns
  foreach key [array names inner] {
    lassign [split $key ,] row net
    set xs [lsort -real $inner($key)]
    if {[llength $xs] != 2} { error "$name: net $net has [llength $xs] contacts" }
    set yc [expr {$row eq "n" ? $yn : $yp}]
    rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$yc - 0.08}] [expr {[lindex $xs 1] + 0.13}] [expr {$yc + 0.08}]
  }

  # output: both rows to one pin at the right end
  if {$outn ne {}} {
    rect metal1 [expr {[tcl::mathfunc::min {*}$outn] - 0.13}] 1.95 [expr {$xout + 0.105}] 2.11
  }
  if {$outp ne {}} {
    rect metal1 [expr {[tcl::mathfunc::min {*}$outp] - 0.13}] 2.685 [expr {$xout + 0.105}] 2.845
  }
  rect metal1 [expr {$xout - 0.105}] 1.95 [expr {$xout + 0.105}] 2.845
  via via1 $xout $yin h
  lappend pins [list Y $xout $yin]
  set cellwidth($name) $width
  set cellpins($name) $pins
}

# substrate and n-well ties of the logic rows
edit rowtap
rect metal1 0 0 1.1 0.30
rect metal1 0 5.5 1.1 $hrow
rect nwell 0 2.3 1.1 $hrow
rect psd 0.375 0.8 0.725 1.6
rect psc 0.47 1.12 0.63 1.28
rect metal1 0.42 0.3 0.68 1.35
rect nsd 0.375 3.985 0.725 4.335
rect nsc 0.47 4.08 0.63 4.24
rect metal1 0.42 4.01 0.68 5.5
set cellwidth(rowtap) 1.1
set cellpins(rowtap) {}

# precharge buffer: the second inverter is drawn as two halves
gate buffer_in 1.1 {{PREN 0.50 Y VSS 1.00 Y VDDP}}
gate buffer_out 1.1 {{precharge 1.00 Y VSS 1.50 Y VDDP} {precharge 1.00 VSS Y 1.50 VDDP Y}}

# column-15 precharge detector: NAND2 on BL15 and BLB15 at their own pitch, then an inverter
gate done_nand 1.2 {{BL15 0.15 Y m 1.50 Y VDDP} {BLB15 0.15 m VSS 1.50 VDDP Y}}
gate done_inv 1.1 {{done_bar 0.50 Y VSS 1.00 Y VDDP}}

# wordline sense, first stage: NOR2 per row pair, high trip (up) and low trip (down)
for {set k 0} {$k < 8} {incr k} {
  set a WL[expr {2 * $k}]
  set b WL[expr {2 * $k + 1}]
  gate up_pair$k 1.1 [list [list $a 0.30 Y VSS 1.50 VDDP m] [list $b 0.30 VSS Y 1.50 m Y]]
  gate down_pair$k 1.1 [list [list $a 0.60 Y VSS 0.15 VDDP m] [list $b 0.60 VSS Y 0.15 m Y]]
}

# joins: NAND3, NAND3, NAND2 per sense, then NOR3, and the WLUP inverter
foreach g {0 1} {
  set i [expr {3 * $g}]
  gate up_nand$g 1.1 [list [list up_bar$i 0.90 Y m1 0.60 Y VDDP] \
    [list up_bar[expr {$i + 1}] 0.90 m1 m2 0.60 VDDP Y] [list up_bar[expr {$i + 2}] 0.90 m2 VSS 0.60 Y VDDP]]
  gate down_nand$g 1.1 [list [list down$i 0.60 Y m1 0.30 Y VDDP] \
    [list down[expr {$i + 1}] 0.60 m1 m2 0.30 VDDP Y] [list down[expr {$i + 2}] 0.60 m2 VSS 0.30 Y VDDP]]
}
gate up_nand2 1.1 {{up_bar6 0.60 Y m 0.60 Y VDDP} {up_bar7 0.60 m VSS 0.60 VDDP Y}}
gate down_nand2 1.1 {{down6 0.40 Y m 0.30 Y VDDP} {down7 0.40 m VSS 0.30 VDDP Y}}
gate up_nor3 1.1 {{up_any0 0.80 Y VSS 1.80 VDDP m1} {up_any1 0.80 VSS Y 1.80 m1 m2} {up_any2 0.80 Y VSS 1.80 m2 Y}}
gate down_nor3 1.1 {{down_bar0 0.40 Y VSS 2.40 VDDP m1} {down_bar1 0.40 VSS Y 2.40 m1 m2} {down_bar2 0.40 Y VSS 2.40 m2 Y}}
gate up_inv 1.1 {{up_none 1.20 Y VSS 2.40 Y VDDP}}

# each gate's output net
array set output {
  buffer_in precharge buffer_out precharge_bar done_nand done_bar done_inv PDONE
  up_nand0 up_any0 up_nand1 up_any1 up_nand2 up_any2 up_nor3 up_none up_inv WLUP
  down_nand0 down_bar0 down_nand1 down_bar1 down_nand2 down_bar2 down_nor3 WLDN
}
for {set k 0} {$k < 8} {incr k} {
  set output(up_pair$k) up_bar$k
  set output(down_pair$k) down$k
}

# ---------------------------------------------------------------- core
edit core_parts
set xa 1.8
set xr [expr {$xa + 16 * $W + 3 * $T}]
set ya [expr {16 * $H}]
proc column {c} {
  global xa W T
  return [expr {$xa + $c * $W + ($c >= 8 ? $T : 0)}]
}

# array: even rows as drawn, odd rows mirrored, taps at both ends and in the middle
for {set r 0} {$r < 16} {incr r} {
  set y [expr {$r % 2 ? ($r + 1) * $H : $r * $H}]
  set o [expr {$r % 2 ? "v" : "0"}]
  for {set c 0} {$c < 16} {incr c} {
    place bitcell [column $c] $y $o
  }
  foreach xt [list [expr {$xa - $T}] [expr {$xa + 8 * $W}] [expr {$xa + 16 * $W + $T}]] {
    place arraytap $xt $y $o
  }
}

# precharge row on top, ties above the taps
for {set c 0} {$c < 16} {incr c} {
  place precharge [column $c] $ya
}
foreach xt [list [expr {$xa - $T}] [expr {$xa + 8 * $W}] [expr {$xa + 16 * $W + $T}]] {
  place prechargetap $xt $ya
}

# array well past the outer ties
for {set r 0} {$r < 16} {incr r 2} {
  set y [expr {($r + 1) * $H}]
  rect nwell [expr {$xa - $T - 0.1}] [expr {$y - 1.01}] [expr {$xr + 0.1}] [expr {$y + 1.01}]
}

# precharge row well, likewise
rect nwell [expr {$xa - $T - 0.1}] [expr {$ya + 0.8}] [expr {$xr + 0.1}] [expr {$ya + 2.9}]

# VSS: every metal-2 line to a rail under the array; the left tap's line goes on up
set xvss [expr {$xa - $T + 0.4}]
rect metal1 $xvss -0.6 $xr -0.3
foreach xt [list $xvss [expr {$xa + 8 * $W + 0.4}] [expr {$xa + 16 * $W + $T + 0.4}]] {
  rect metal2 [expr {$xt - 0.1}] -0.6 [expr {$xt + 0.1}] 0
  via via1 $xt -0.45 h
}
for {set c 0} {$c < 16} {incr c} {
  set xc [expr {[column $c] + $X0}]
  rect metal2 [expr {$xc - 0.1}] -0.6 [expr {$xc + 0.1}] 0
  via via1 $xc -0.45 h
}

# bitlines down to the bottom edge
for {set c 0} {$c < 16} {incr c} {
  set xc [expr {[column $c] + $X0}]
  terminal BL$c metal2 [expr {$xc - 0.7}] -0.9 [expr {$xc - 0.5}] 0
  terminal BLB$c metal2 [expr {$xc + 0.5}] -0.9 [expr {$xc + 0.7}] 0
}

# VDD: the row-pair rails to one strap at the left edge
set xvdd 0.5
for {set r 0} {$r < 16} {incr r 2} {
  set y [expr {($r + 1) * $H}]
  rect metal1 0.3 [expr {$y - 0.14}] [expr {$xa - $T}] [expr {$y + 0.14}]
  via via1 $xvdd $y
}
terminal VDD metal2 [expr {$xvdd - 0.15}] [expr {$H - 0.3}] [expr {$xvdd + 0.15}] [expr {15 * $H + 0.3}]

# VDDP rail of the precharge row carried to the left
rect metal1 0.3 [expr {$ya + 0.35}] [expr {$xa - $T}] [expr {$ya + 0.65}]

# ---------------------------------------------------------------- logic rows
# Row A sits on the precharge row, mirrored, so that its pins face the channel above it;
# row B sits above the channel. Each pin is kept as: net x y row.
proc row {items x0 y0 flip rowname {draw 1}} {
  global cellwidth cellpins hrow output
  set x $x0
  set pins {}
  foreach item $items {
    lassign $item cell at
    if {$at ne ""} {
      if {$at < $x - 1e-6} { error "$cell at $at overlaps the cell before it, which ends at $x" }
      set x $at
    }
    if {$draw && $flip} {
      place $cell $x [expr {$y0 + $hrow}] v
    } elseif {$draw} {
      place $cell $x $y0
    }
    foreach pin $cellpins($cell) {
      lassign $pin net px py
      if {$net eq "Y"} { set net $output($cell) }
      set y [expr {$flip ? $y0 + $hrow - $py : $y0 + $py}]
      lappend pins [list $net [expr {$x + $px}] $y $rowname]
    }
    set x [expr {$x + $cellwidth($cell)}]
  }
  if {!$draw} { return $pins }

  # rails and well across the gaps
  if {$flip} {
    rect metal1 $x0 [expr {$y0 + $hrow - 0.3}] $x [expr {$y0 + $hrow}]
    rect metal1 $x0 $y0 $x [expr {$y0 + 0.3}]
    rect nwell $x0 $y0 $x [expr {$y0 + $hrow - 2.3}]
  } else {
    rect metal1 $x0 $y0 $x [expr {$y0 + 0.3}]
    rect metal1 $x0 [expr {$y0 + $hrow - 0.3}] $x [expr {$y0 + $hrow}]
    rect nwell $x0 [expr {$y0 + 2.3}] $x [expr {$y0 + $hrow}]
  }
  return $pins
}

# row A: precharge buffer with its output over column 2, the joins, and the column-15
# detector with its inputs on BL15 and BLB15
set yA [expr {$ya + 2.9}]
set x15 [expr {[column 15] + $X0}]
set xdone [expr {$x15 - 0.6 - 0.55}]
set xbuffer [expr {[column 2] + $X0 - 2.4}]
set itemsA [list rowtap buffer_in [list buffer_out $xbuffer] up_nand0 up_nand1 up_nand2 up_nor3 rowtap \
  down_nand0 down_nand1 down_nand2 down_nor3 rowtap done_inv [list done_nand $xdone]]
set pinsA [row $itemsA $xa $yA 1 A]

# wordline verticals to the right of the array, one track each
set xw {}
for {set r 0} {$r < 16} {incr r} {
  lappend xw [expr {$xr + 0.8 + $r}]
}

# row B: the first stage of the wordline sense and the WLUP inverter
set itemsB [list rowtap up_pair0 down_pair0 up_pair1 down_pair1 up_pair2 down_pair2 rowtap \
  up_pair3 down_pair3 up_pair4 down_pair4 rowtap up_pair5 down_pair5 up_pair6 down_pair6 rowtap \
  up_pair7 down_pair7 up_inv rowtap]

# channel tracks: each net on one metal-3 track, first fit from the left
array unset span
foreach pin [concat $pinsA [row $itemsB $xa 0 0 B 0]] {
  lassign $pin net px
  if {$net in {precharge_bar BL15 BLB15}} continue
  lappend span($net) $px
}
foreach net {PREN PDONE WLUP WLDN} { lappend span($net) 0 }
for {set r 0} {$r < 16} {incr r} { lappend span(WL$r) [lindex $xw $r] }
set order {}
foreach net [array names span] {
  lappend order [list $net [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]]
}
set order [lsort -real -index 1 $order]
set ends {}
array unset track
foreach item $order {
  lassign $item net lo hi
  set hi [expr {max($hi, $lo + 0.8)}]
  set t 0
  while {$t < [llength $ends] && [lindex $ends $t] > $lo - 0.8} { incr t }
  if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
  set track($net) [list $t $lo $hi]
}
set ychannel [expr {$yA + $hrow + 0.6}]
set yB [expr {$ychannel + [llength $ends] * 0.6 + 0.6}]
proc ytrack {net} {
  global track ychannel
  return [expr {$ychannel + [lindex $track($net) 0] * 0.6}]
}

# row B, now that the channel's height is known
set pinsB [row $itemsB $xa $yB 0 B]
set pinlist [concat $pinsA $pinsB]

# tracks, and stubs from the pins: metal 2 from row A and the wordlines, metal 4 from row B
foreach net [array names track] {
  lassign $track($net) t lo hi
  set yt [ytrack $net]
  rect metal3 [expr {$lo - 0.145}] [expr {$yt - 0.1}] [expr {$hi + 0.145}] [expr {$yt + 0.1}]
}
foreach pin $pinlist {
  lassign $pin net px py rowname
  if {$net in {precharge_bar BL15 BLB15}} continue
  set yt [ytrack $net]
  if {$rowname eq "A"} {
    rect metal2 [expr {$px - 0.1}] [expr {$py - 0.105}] [expr {$px + 0.1}] [expr {$yt + 0.105}]
    via via2 $px $yt h
  } else {
    rect metal2 [expr {$px - 0.195}] [expr {$py - 0.195}] [expr {$px + 0.195}] [expr {$py + 0.195}]
    via via2 $px $py h
    rect metal3 [expr {$px - 0.195}] [expr {$py - 0.195}] [expr {$px + 0.195}] [expr {$py + 0.195}]
    via via3 $px $py h
    rect metal4 [expr {$px - 0.1}] [expr {$yt - 0.105}] [expr {$px + 0.1}] [expr {$py + 0.105}]
    via via3 $px $yt h
  }
}
# wordlines: each rail on past column 15 to its line and up to its track; ports at the left
for {set r 0} {$r < 16} {incr r} {
  set x [lindex $xw $r]
  set y [expr {$r % 2 ? ($r + 1) * $H - 0.24 : $r * $H + 0.24}]
  rect metal1 0 [expr {$y - 0.08}] [expr {$x + 0.105}] [expr {$y + 0.08}]
  via via1 $x $y
  set yt [ytrack WL$r]
  rect metal2 [expr {$x - 0.1}] [expr {$y - 0.105}] [expr {$x + 0.1}] [expr {$yt + 0.105}]
  via via2 $x $yt h
  terminal WL$r metal1 0 [expr {$y - 0.08}] 0.3 [expr {$y + 0.08}]
}
# the controller's signals: ports at the left end of their tracks
foreach net {PREN PDONE WLUP WLDN} {
  set yt [ytrack $net]
  terminal $net metal3 0 [expr {$yt - 0.1}] 0.4 [expr {$yt + 0.1}]
}

# precharge_bar down to its rail; BL15 and BLB15 up to the detector
foreach pin $pinlist {
  lassign $pin net px py
  switch -- $net {
    precharge_bar {
      rect metal2 [expr {$px - 0.1}] [expr {$ya + 1.93 - 0.105}] [expr {$px + 0.1}] [expr {$py + 0.105}]
      via via1 $px [expr {$ya + 1.93}] h
    }
    BL15 - BLB15 {
      rect metal2 [expr {$px - 0.1}] [expr {$ya + 2.4}] [expr {$px + 0.1}] [expr {$py + 0.105}]
    }
  }
}

# supply straps at the left edge
rect metal2 [expr {$xvss - 0.1}] $ya [expr {$xvss + 0.1}] [expr {$yB + 0.3}]
via via1 $xvss [expr {$yA + $hrow - 0.15}] h
via via1 $xvss [expr {$yB + 0.15}] h
rect metal1 [expr {$xvss - 0.2}] [expr {$yA + $hrow - 0.3}] $xa [expr {$yA + $hrow}]
rect metal1 [expr {$xvss - 0.2}] $yB $xa [expr {$yB + 0.3}]
rect metal1 0.3 $yA $xa [expr {$yA + 0.3}]
rect metal1 0.3 [expr {$yB + $hrow - 0.3}] $xa [expr {$yB + $hrow}]
foreach y [list [expr {$ya + 0.5}] [expr {$yA + 0.15}] [expr {$yB + $hrow - 0.15}]] {
  via via1 $xvdd $y h
}
terminal VDDP metal2 [expr {$xvdd - 0.15}] [expr {$ya + 0.3}] [expr {$xvdd + 0.15}] [expr {$yB + $hrow - 0.05}]
terminal VSS metal1 $xvss -0.6 [expr {$xvss + 1.0}] -0.3

# write the layout flat: the kit's cut rules then see every via tile whole
flatten core
edit core
select top cell
puts "core: [box values] um, [llength $ends] channel tracks"
gds write core.gds
quit -noprompt
