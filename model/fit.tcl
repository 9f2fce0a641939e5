# Model parameter fit

namespace eval fit {}

# Every figure here is typed in from a schematic run that doc/model.md names.

# read access at tt, 27 C (1.08 V: the slower of 0 and 70 C), ns
set fit::tt_read {0.90 5.03807 1.08 3.06915 1.20 2.39054 1.32 1.97637}

# read access at 1.08 V, the slower of 0 and 70 C, ns
set fit::corner_read {ss 3.80847 tt 3.06915 ff 2.47980 sf 3.06410 fs 3.13930}

# write time, WR+ to WA+, ns: ss 1.08 V (fitted), ff 1.08 V and tt 1.2 V (compared)
set fit::write_ss 15.05
set fit::write_ff 9.42
set fit::write_tt_1v2 9.33

# budget split of the read at 1.08 V: request, wordline, bitline, tree, acknowledge
set fit::split {0.4 1.3 1.2 0.5 0.3}

# block figures at tt 1.2 V from the cells' own notes
set fit::c_bitline 15.0
set fit::t_precharge_tt 0.15
set fit::t_wldn_tt 0.302
set fit::t_seq_out_tt 0.10
set fit::drive_over_cell 7.5
set fit::r_vr 0.40
set fit::r_pdone 0.60

set fit::vref 1.08

# t = K V / (V - VT)^ALPHA: least squares in log t over a grid of VT and ALPHA
proc fit::law {points} {
  set best {}
  for {set i 0} {$i <= 700} {incr i} {
    set vt [expr {$i / 1000.0}]
    for {set j 50} {$j <= 250} {incr j} {
      set alpha [expr {$j / 100.0}]
      set logs {}
      foreach {v t} $points {
        if {$v - $vt <= 0.0} { set logs {}; break }
        lappend logs [expr {log($t) - log($v / pow($v - $vt, $alpha))}]
      }
      if {[llength $logs] == 0} continue
      set mean [expr {[tcl::mathop::+ {*}$logs] / [llength $logs]}]
      set error 0.0
      foreach value $logs { set error [expr {$error + ($value - $mean) ** 2}] }
      if {$best eq "" || $error < [lindex $best 0]} {
        set best [list $error $vt $alpha [expr {exp($mean)}]]
      }
    }
  }
  return [lrange $best 1 end]
}

# delay scale against VREF: (V / VREF) ((VREF - VT) / (V - VT))^ALPHA
proc fit::scale {v vt alpha} {
  return [expr {($v / $fit::vref) * pow(($fit::vref - $vt) / ($v - $vt), $alpha)}]
}

proc fit::main {} {
  variable tt_read
  variable corner_read
  variable split
  variable vref

  lassign [law $tt_read] vt alpha k
  puts [format "VT = %.3f V, ALPHA = %.2f (tt read, 0.9 to 1.32 V)" $vt $alpha]
  foreach {v t} $tt_read {
    set model [expr {$k * $v / pow($v - $vt, $alpha)}]
    puts [format "  tt %.2f V: run %.3f ns, law %.3f ns (%+.1f %%)" $v $t $model \
      [expr {100.0 * ($model / $t - 1.0)}]]
  }

  set ss [dict get $corner_read ss]
  dict for {corner t} $corner_read {
    set speed($corner) [expr {$t / $ss}]
    puts [format "SPEED %s = %.3f" $corner $speed($corner)]
  }

  # figures at tt 1.2 V referred to ss at VREF
  set tt_scale [expr {$speed(tt) * [scale 1.2 $vt $alpha]}]
  set t_wldn [expr {$fit::t_wldn_tt / $tt_scale}]
  set t_seq_out [expr {$fit::t_seq_out_tt / $tt_scale}]
  set i_pre_tt [expr {$fit::c_bitline * $fit::r_pdone * 1.2 / $fit::t_precharge_tt}]
  set i_pre [expr {$i_pre_tt * $speed(tt) / pow((1.2 - $vt) / ($vref - $vt), $alpha)}]
  set t_pre0 [expr {$fit::c_bitline * $fit::r_pdone * $vref / $i_pre}]

  # read: T + R = read; write: 8 T + R (2 wl + bl (1 + 1/drive) + 2 tree + ack) / sum + wldn + pre
  lassign $split s_request s_wordline s_bitline s_tree s_ack
  set sum [expr {$s_wordline + $s_bitline + $s_tree + $s_ack}]
  set per_r [expr {(2 * $s_wordline + $s_bitline * (1.0 + 1.0 / $fit::drive_over_cell)
                    + 2 * $s_tree + $s_ack) / $sum}]
  set t_ctrl [expr {($fit::write_ss - $per_r * $ss - $t_wldn - $t_pre0) / (8.0 - $per_r)}]
  set rest [expr {$ss - $t_ctrl}]
  set t_wordline [expr {$rest * $s_wordline / $sum}]
  set t_bitline [expr {$rest * $s_bitline / $sum}]
  set t_tree [expr {$rest * $s_tree / $sum}]
  set t_ack [expr {$rest * $s_ack / $sum}]
  set i_cell [expr {$fit::c_bitline * (1.0 - $fit::r_vr) * $vref / $t_bitline}]
  set i_drive [expr {$i_cell * $fit::drive_over_cell}]

  puts [format "T_CTRL = %.3f ns" $t_ctrl]
  puts [format "T_WORDLINE = %.3f ns" $t_wordline]
  puts [format "I_CELL = %.2f uA (bitline term %.3f ns)" $i_cell $t_bitline]
  puts [format "I_DRIVE = %.1f uA" $i_drive]
  puts [format "I_PRE = %.1f uA (%.1f uA at tt 1.2 V)" $i_pre $i_pre_tt]
  puts [format "T_TREE = %.3f ns" $t_tree]
  puts [format "T_ACK = %.3f ns" $t_ack]
  puts [format "T_WLDN = %.3f ns" $t_wldn]
  puts [format "T_SEQ_OUT = %.3f ns" $t_seq_out]

  # the write at the corners it was not fitted to
  foreach {corner v run} [list ff $vref $fit::write_ff tt 1.2 $fit::write_tt_1v2] {
    set s [expr {$speed($corner) * [scale $v $vt $alpha]}]
    set gates [expr {(8 * $t_ctrl + 2 * $t_wordline + 2 * $t_tree + $t_ack + $t_wldn) * $s}]
    set currents [expr {($t_bitline * (1.0 + 1.0 / $fit::drive_over_cell) + $t_pre0) * $s}]
    set model [expr {$gates + $currents}]
    puts [format "write %s %.2f V: run %.2f ns, model %.2f ns (%+.1f %%)" $corner $v $run $model \
      [expr {100.0 * ($model / $run - 1.0)}]]
  }
}

fit::main
