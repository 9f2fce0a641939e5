# Model bench tests
#
# The model's figure extraction (model/figures.tcl), its fit (model/fit.tcl), the deck
# helpers of its block benches (model/blocks.tcl) and the agreement figure
# (model/bench.tcl), on signals and numbers with known answers. Each check prints
# "ok NAME" or "not ok NAME - reason".

set here [file dirname [file normalize [info script]]]
source [file join $here .. model bench.tcl]
source [file join $here testlib.tcl]

set folder [test_folder model]
set cases [file join $here cases]

# A table on a 10 ps grid from 0 to span ns: signals is a dict of name -> PWL points
# {ns volts ...}
proc table {span signals} {
  set times {}
  for {set i 0} {$i <= round($span * 100)} {incr i} { lappend times [expr {$i * 1e-11}] }
  set table [dict create scale $times]
  dict for {name points} $signals {
    set ts {}
    set vs {}
    foreach {t v} $points {
      lappend ts [expr {$t * 1e-9}]
      lappend vs $v
    }
    dict set table v($name) [lmap t $times {modelfig::value_at $ts $vs $t}]
  }
  return $table
}

proc write_table {path table} { write_columns $path $table }

# ---------------------------------------------------------------- tables and crossings

check read_table_known {
  set path [file join $folder known.dat]
  write_table $path [dict create scale {0 1e-9 2e-9} v(a) {0 0.6 1.2}]
  set table [modelfig::read_table $path]
  equal [llength [dict get $table scale]] 3
  near [lindex [dict get $table v(a)] 2] 1.2 1e-9
}

check read_table_missing {
  fails { modelfig::read_table [file join $folder absent.dat] } "*no waveform file*"
}

check read_table_garbled {
  fails { modelfig::read_table [file join $cases model_garbled.dat] } "*is not a number*"
}

check read_table_short_row {
  fails { modelfig::read_table [file join $cases model_short_row.dat] } "*fields where the header names*"
}

# a ramp from 0 to 1.2 V between 1 and 2 ns passes 0.3 V at 1.25 ns, rising only
check crossing_known {
  set table [table 5 {a {0 0 1 0 2 1.2 5 1.2}}]
  near [modelfig::crossing $table v(a) 0.3 rise 0 5e-9 test] 1.25e-9 1e-14
  fails { modelfig::crossing $table v(a) 0.3 fall 0 5e-9 test } "*never falls*"
}

check crossing_window {
  set table [table 8 {a {0 0 1 0 2 1.2 4 1.2 5 0 6 0 7 1.2 8 1.2}}]
  near [modelfig::crossing $table v(a) 0.6 rise 3e-9 8e-9 test] 6.5e-9 1e-14
  fails { modelfig::crossing $table v(a) 0.6 rise 3e-9 6e-9 test } "*never rises*"
}

foreach {name first second} {last_second_later 1 2 last_first_later 2 1} {
  check $name {
    set table [table 5 [dict create a [list 0 0 $first 0 [expr {$first + 0.2}] 1.2 5 1.2] \
      b [list 0 1.2 $second 1.2 [expr {$second + 0.2}] 0 5 0]]]
    near [modelfig::last $table {{v(a) rise} {v(b) fall}} 1.2 0 5e-9 test] [expr {(max($first, $second) + 0.1) * 1e-9}] 1e-14
  }
}

# ---------------------------------------------------------------- detector

check detector_known_trip {
  set sweep {}
  set rd {}
  for {set i 0} {$i <= 120} {incr i} {
    set v [expr {$i * 0.01}]
    lappend sweep $v
    lappend rd [expr {$v < 0.39 ? 1.2 : ($v > 0.41 ? 0.0 : 1.2 * (0.41 - $v) / 0.02)}]
  }
  near [modelfig::detector [dict create scale $sweep v(bl15) $sweep v(rd15) $rd] 1.2] 0.40 1e-9
}

check detector_never_high {
  set sweep {0 0.6 1.2}
  fails { modelfig::detector [dict create scale $sweep v(bl15) $sweep v(rd15) {0 0 0}] 1.2 } "*not high*"
}

check detector_missing_vector {
  fails { modelfig::detector [dict create scale {0 1.2} v(bl15) {0 1.2}] 1.2 } "*no vector v(rd15)*"
}

# ---------------------------------------------------------------- array bench

# One plateau at 1.2 V, detector trip 0.4 V, bitline of 24 fF (ns, V):
#   drive: WE up at 10.15, BL15 from 1.2 V at 10.3 at 2 V/ns: 0.96 V at 10.42, 0.4 V at 10.7;
#          PDONE down 10.55, ALLB down 10.85, WOK up 10.95 (the last)
#   sink:  36 uA from 11.6 on BLB15 at 1.5 V/ns: 1.08 V at 11.68, 0.4 V at 12.1333
#   precharge: PREN down 13.05, BL15 from 0 at 13.1 at 2 V/ns (0.24 V at 13.22, 0.6 V at
#          13.4, 1.1 V at 13.65); ALLB up 13.45, QUIET up 13.55, PDONE up 13.65
#   read:  WLEN up 16.05, BL15 from 1.2 V at 16.2 at 1 V/ns (0.96 V at 16.44, 0.4 V at 17.0);
#          WLUP up 16.55, PDONE down 16.85, ALLB down 17.25
#   close: WLEN down 19.05, WLDN up 19.45
#   return: PREN down 20.55, ALLB up 21.05, QUIET up 21.25, PDONE up 21.45
proc array_signals {allb_up} {
  dict create \
    we {0 0 10.1 0 10.2 1.2 12.9 1.2 13.0 0 24 0} \
    bl15 {0 1.2 10.3 1.2 10.9 0 13.1 0 13.7 1.2 16.2 1.2 17.4 0 20.6 0 21.2 1.2 24 1.2} \
    blb15 {0 1.2 11.6 1.2 12.4 0 13.1 0 13.5 1.2 24 1.2} \
    pdone {0 1.2 10.5 1.2 10.6 0 13.6 0 13.7 1.2 16.8 1.2 16.9 0 21.4 0 21.5 1.2 24 1.2} \
    allb [list 0 1.2 10.8 1.2 10.9 0 $allb_up 0 [expr {$allb_up + 0.1}] 1.2 17.2 1.2 17.3 0 21.0 0 21.1 1.2 24 1.2] \
    wok {0 0 10.9 0 11.0 1.2 13.3 1.2 13.4 0 24 0} \
    quiet {0 1.2 10.6 1.2 10.7 0 13.5 0 13.6 1.2 16.9 1.2 17.0 0 21.2 0 21.3 1.2 24 1.2} \
    pren {0 0 10.0 0 10.1 1.2 13.0 1.2 13.1 0 15.9 0 16.0 1.2 20.5 1.2 20.6 0 24 0} \
    wlen {0 0 16.0 0 16.1 1.2 19.0 1.2 19.1 0 24 0} \
    wlup {0 0 16.5 0 16.6 1.2 19.3 1.2 19.4 0 24 0} \
    wldn {0 1.2 16.4 1.2 16.5 0 19.4 0 19.5 1.2 24 1.2}
}

set array_schedule [dict create 1.2 [dict create vdd 1.2 lag 0.1e-9 start 10e-9 drive 10.1e-9 \
  sink 11.5e-9 precharge 13e-9 read 16e-9 close 19e-9 reprecharge 20.5e-9 end 23.5e-9 itest 36e-6]]

check array_known_figures {
  set result [dict get [modelfig::array [table 24 [array_signals 13.4]] $array_schedule {1.2 0.4}] 1.2]
  near [dict get $result drive] 0.55 1e-3
  near [dict get $result drive_done] 0.80 1e-3
  near [dict get $result cbl] 24.0 0.05
  near [dict get $result idrive] 48.0 0.2
  near [dict get $result pre0] 0.60 1e-3
  near [dict get $result vpdone] 1.10 1e-3
  near [dict get $result ipre] 48.0 0.2
  near [dict get $result row] 0.95 1e-3
  near [dict get $result icell] 24.0 0.1
  near [dict get $result tree] 0.25 1e-3
  near [dict get $result pdone_read] 0.80 1e-3
  near [dict get $result wlup] 0.50 1e-3
  near [dict get $result wldn] 0.40 1e-3
  near [dict get $result pre_read] 0.90 1e-3
  near [dict get $result vpre_start] 0.0 1e-6
}

# the precharge is over at the last of PDONE, ALLB and QUIET: ALLB last this time
check array_precharge_allb_last {
  set result [dict get [modelfig::array [table 24 [array_signals 13.7]] $array_schedule {1.2 0.4}] 1.2]
  near [dict get $result pre0] 0.70 1e-3
}

check array_no_read {
  set signals [array_signals 13.4]
  dict set signals bl15 {0 1.2 10.3 1.2 10.9 0 13.1 0 13.7 1.2 24 1.2}
  fails { modelfig::array [table 24 $signals] $array_schedule {1.2 0.4} } "*read: v(bl15) never falls*"
}

check array_no_trip {
  fails { modelfig::array [table 24 [array_signals 13.4]] $array_schedule {1.32 0.4} } "*no detector trip at 1.2 V*"
}

# ---------------------------------------------------------------- controller bench

# One plateau at 1.2 V, steps every 2 ns from 10 ns; each input changes 0.3 ns into its step
# (several: 0.1 ns apart, in the order given), each output answers a known delay after the
# last of its step's inputs
proc ctrl_signals {order} {
  set inputs {rr 0 wr 0 pdone 1 allb 1 quiet 1 wok 0 wbadb 1 wlup 0 wldn 1}
  set outputs {pren 0 wlen 0 we 0 re 0 ra 0 wa 0}
  set answers {
    0 {pren 1 0.20 re 1 0.30 wlen 1 0.35}
    3 {ra 1 0.40 re 0 0.50 wlen 0 0.60}
    5 {pren 0 0.25}
    6 {ra 0 0.45}
    7 {pren 1 0.20 we 1 0.33}
    8 {wlen 1 0.55}
    9 {wlen 0 0.65}
    10 {we 0 0.30 pren 0 0.70}
    11 {pren 1 0.40 wlen 1 0.75}
    13 {wa 1 0.50 wlen 0 0.80}
    15 {pren 0 0.27}
    16 {wa 0 0.48}
  }
  set steps $blocks::ctrl_steps
  set points {}
  foreach {name level} [concat $inputs $outputs] { dict set points $name [list 0 [expr {1.2 * $level}]] }
  for {set i 0} {$i < [llength $steps]} {incr i} {
    set t [expr {10.3 + 2 * $i}]
    set step [lindex $steps $i]
    if {$i == 8 && $order eq "wok_first"} { set step {wok 1 pdone 0 quiet 0 allb 0} }
    # WOK's fall is no trigger of the read-back or of WA's fall: it goes first
    if {$i in {11 16}} { set step {wok 0 pdone 1 quiet 1 allb 1} }
    foreach {name level} $step {
      set old [lindex [dict get $points $name] end]
      dict lappend points $name [expr {$t - 0.05}] $old [expr {$t + 0.05}] [expr {1.2 * $level}]
      set last $t
      set t [expr {$t + 0.1}]
    }
    if {[dict exists $answers $i]} {
      foreach {name level delay} [dict get $answers $i] {
        set at [expr {$last + $delay}]
        set old [lindex [dict get $points $name] end]
        dict lappend points $name [expr {$at - 0.05}] $old [expr {$at + 0.05}] [expr {1.2 * $level}]
      }
    }
  }
  dict for {name list} $points { dict lappend points $name 50 [lindex $list end] }
  return $points
}

proc ctrl_schedule {} {
  set steps {}
  for {set i 0} {$i < 17} {incr i} { lappend steps [expr {(10 + 2 * $i) * 1e-9}] }
  dict create 1.2 [dict create vdd 1.2 start 9e-9 end 44e-9 steps $steps]
}

check ctrl_known_figures {
  set result [dict get [modelfig::ctrl [table 50 [ctrl_signals plain]] [ctrl_schedule]] 1.2]
  foreach {name value} {request 0.35 ack 0.40 close 0.60 pre_on 0.25 release 0.45 wstart 0.33
                        pulse_on 0.55 pulse_off 0.65 wpre_on 0.70 readback 0.75 wack 0.50
                        wclose 0.80 wpre_end 0.27 wrelease 0.48} {
    if {abs([dict get $result $name] - $value) > 1e-3} { error "$name: got [dict get $result $name], want $value" }
  }
}

# the write pulse follows the last of WOK, PDONE and ALLB in either order
check ctrl_pulse_after_last_trigger {
  set result [dict get [modelfig::ctrl [table 50 [ctrl_signals wok_first]] [ctrl_schedule]] 1.2]
  near [dict get $result pulse_on] 0.55 1e-3
}

check ctrl_missing_answer {
  set signals [ctrl_signals plain]
  dict set signals wa [list 0 0 50 0]
  fails { modelfig::ctrl [table 50 $signals] [ctrl_schedule] } "*wack: v(wa) never rises*"
}

# ---------------------------------------------------------------- fit

set supplies {0.75 0.90 1.08 1.20 1.32}

check law_delay_recovered {
  set points [lmap v $supplies {list $v [expr {0.2 * $v / pow($v - 0.45, 1.6)}]}]
  lassign [fit::law delay $points] k vt alpha
  near $vt 0.45 0.002
  near $alpha 1.6 0.02
  near [fit::evaluate delay [list $k $vt $alpha] 1.0] [expr {0.2 / pow(0.55, 1.6)}] 1e-3
}

check law_current_recovered {
  set points [lmap v $supplies {list $v [expr {120.0 * pow($v - 0.5, 1.8)}]}]
  lassign [fit::law current $points] k vt alpha
  near $vt 0.5 0.002
  near $alpha 1.8 0.02
}

# a faster term at low supply must not fit as a slower one: a factor of 2 shows
check law_factor_two {
  set points [lmap v $supplies {list $v [expr {0.2 * $v / pow($v - 0.45, 1.6)}]}]
  set fitted [fit::law delay $points]
  set doubled [fit::law delay [lmap p $points {list [lindex $p 0] [expr {2 * [lindex $p 1]}]}]]
  near [expr {[fit::evaluate delay $doubled 0.8] / [fit::evaluate delay $fitted 0.8]}] 2.0 1e-3
}

# block figures from known terms: every derived term as its definition gives it
proc known_blocks {} {
  global supplies
  set figures {}
  foreach vdd $supplies {
    set f [dict create vr [expr {0.35 * $vdd}] cbl 24.0 icell [expr {100 * pow($vdd - 0.5, 1.7)}] \
      idrive [expr {400 * pow($vdd - 0.5, 1.7)}] ipre [expr {150 * pow($vdd - 0.45, 1.7)}] \
      vpdone [expr {0.95 * $vdd}]]
    set law [expr {$vdd / pow($vdd - 0.45, 1.8)}]
    foreach name {request ack close pre_on release wstart pulse_on pulse_off wpre_on readback wack
                  wclose wpre_end wrelease tree pdone_read wlup wldn} {
      dict set f $name [expr {0.2 * $law}]
    }
    dict set f row [expr {0.1 * $law + 24.0 * 0.65 * $vdd / [dict get $f icell]}]
    dict set f drive [expr {0.05 * $law + 24.0 * 0.65 * $vdd / [dict get $f idrive]}]
    dict set f drive_done [expr {[dict get $f drive] + 0.3 * $law}]
    dict set f pre0 [expr {0.15 * $law + 24.0 * 0.95 * $vdd / [dict get $f ipre]}]
    dict set figures $vdd $f
  }
  return $figures
}

check fit_derived_terms {
  set result [fit::fit [known_blocks]]
  foreach {name vdd want} [list WORDLINE 1.0 [expr {0.1 / pow(0.55, 1.8)}] WEBUF 1.0 [expr {0.05 / pow(0.55, 1.8)}] \
                             DRIVE_TREE 1.0 [expr {0.3 / pow(0.55, 1.8)}] PREBUF 1.0 [expr {0.15 / pow(0.55, 1.8)}] \
                             VR 1.0 0.35 CBL 1.0 24.0] {
    lassign [dict get $result $name] kind parameters
    near [fit::evaluate $kind $parameters $vdd] $want [expr {1e-3 * $want}]
  }
}

check fit_negative_term {
  set figures [known_blocks]
  dict set figures 1.08 row 0.01
  fails { fit::fit $figures } "*WORDLINE at 1.08 V is*positive*"
}

check fit_missing_figure {
  set figures [known_blocks]
  dict unset figures 0.90 wlup
  fails { fit::fit $figures } "*WLUP at 0.90 V*"
}

check read_blocks_garbled {
  fails { fit::read_blocks [file join $cases model_blocks_garbled.txt] } "*cannot read*"
}

check read_blocks_missing {
  fails { fit::read_blocks [file join $folder absent.txt] } "*no block figures*"
}

check fit_file_round_trip {
  set path [file join $folder fit.txt]
  set result [fit::fit [known_blocks]]
  fit::write_fit $path $result "known figures"
  set back [fit::read_fit $path]
  lassign [dict get $back CELL] kind parameters
  equal $kind current
  near [fit::evaluate current $parameters 1.0] [expr {100 * pow(0.5, 1.7)}] 0.01
}

check read_fit_missing_term {
  fails { fit::read_fit [file join $cases model_fit_missing.txt] } "*has no VPDONE*"
}

# ---------------------------------------------------------------- agreement

foreach {name first last want} {worst_low_supply 12.0 1.0 20.0 worst_high_supply 1.0 12.0 20.0} {
  check $name {
    set transistors [dict create 0.75 10.0 1.08 2.0 1.32 1.5]
    set model [dict create 0.75 [expr {10.0 * (1 + $first / 100.0)}] 1.08 2.4 1.32 [expr {1.5 * (1 - $last / 100.0)}]]
    near [agreement::worst_error $transistors $model] $want 1e-9
  }
}

check worst_model_missing {
  fails { agreement::worst_error {0.75 10.0 1.08 2.0} {1.08 2.1} } "*no model figure at 0.75 V*"
}

check worst_no_transistors {
  fails { agreement::worst_error {} {1.08 2.1} } "*no transistor figure*"
}

check model_times_known {
  set times [agreement::model_times "model_read_ns 0.75 = 7.7300\nmodel_equation_ns 0.75 = 7.7285\nmodel_read_ns 1.08 = 2.3730\nmodel/agreement.sv:75: \$finish called at 1 (1ps)"]
  near [dict get $times 0.75] 7.73 1e-9
  near [dict get $times 1.08] 2.373 1e-9
}

check model_times_unfinished {
  fails { agreement::model_times "model_read_ns 0.75 = 7.73" } "*did not reach its end*"
}

check model_times_twice {
  fails { agreement::model_times "model_read_ns 0.75 = 7.73\nmodel_read_ns 0.75 = 7.80\n\$finish called" } "*twice*"
}

check read_figures_garbled {
  fails { agreement::parse_figures "t_access_ns = fast" test } "*is not a number*"
}

# ---------------------------------------------------------------- deck helpers

check flat_nodes_in_flat_cell {
  set deck "xcore a b c core\nbpre xcore.xarray.xr15c0.qb 0 i = v(xcore.xarray.xr15c0.qb)\n.save v(xw.xcore.xarray.xr0c0.q)"
  set out [blocks::flat_nodes $deck core]
  if {![string match "*bpre xcore.xarray_xr15c0_qb 0 i = v(xcore.xarray_xr15c0_qb)*" $out]} { error "got: $out" }
  if {![string match "*v(xw.xcore.xarray.xr0c0.q)*" $out]} { error "a node inside another instance changed: $out" }
  equal [blocks::flat_nodes $deck {}] $deck
}

check flat_cells_known {
  set path [file join $folder cells.spice]
  set channel [open $path w]
  puts $channel ".subckt core A B\nX0 A B 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n.subckt leaf A\nX1 A 0 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends"
  puts $channel ".subckt ctrl A\nxs A leaf\n.ends"
  close $channel
  equal [blocks::flat_cells $path] "core"
}

check pwl_follows_supply {
  set supply {{0 0} {5e-9 1.2} {10e-9 1.2} {13e-9 0.9} {20e-9 0.9}}
  set line [blocks::pwl vx x 0 {{6e-9 1} {15e-9 0}} $supply]
  if {![regexp {^vx x 0 pwl\((.*)\)$} $line -> words]} { error "got: $line" }
  set ts {}
  set vs {}
  foreach {t v} $words { lappend ts $t; lappend vs $v }
  near [modelfig::value_at $ts $vs 8e-9] 1.2 1e-9
  near [modelfig::value_at $ts $vs 14e-9] 0.9 1e-9
  near [modelfig::value_at $ts $vs 5.9e-9] 0.0 1e-9
  near [modelfig::value_at $ts $vs 16e-9] 0.0 1e-9
}

# ---------------------------------------------------------------- run cost

check cost_last_report {
  set log "Total analysis time (seconds) = 82.8\nTotal iterations = 2765\nTransient timepoints = 979\n"
  append log "Total analysis time (seconds) = 105.7\nTotal iterations = 3501\nTransient timepoints = 1115\n"
  set cost [blocks::cost $log]
  equal [dict get $cost iterations] 3501
  equal [dict get $cost points] 1115
  near [dict get $cost seconds] 105.7 1e-9
}

check cost_dc_run {
  set cost [blocks::cost "Total analysis time (seconds) = 13.2\nTotal iterations = 2839\n"]
  equal [dict get $cost iterations] 2839
  equal [dict get $cost points] 0
}

check cost_unreported {
  fails { blocks::cost "doAnalyses: TRAN:  Timestep too small\n" } "*no iteration count*"
}

# ---------------------------------------------------------------- whole-macro read

check read_program_first_read {
  set ours [file join $folder program_model]
  set theirs [file join $folder program_read]
  agreement::read_program $ours
  exec tclsh [file join $here .. benches program.tcl] read $theirs
  set channel [open [file join $ours program.txt] r]
  set lines [lmap line [split [string trim [read $channel]] \n] {
    if {[string match #* $line]} continue
    set line
  }]
  close $channel
  equal [join $lines |] "read 0 0x5555|end"
  set preloads {}
  foreach path [list [file join $ours preload.sp] [file join $theirs preload.sp]] {
    set channel [open $path r]
    lappend preloads [lrange [split [read $channel] \n] 1 end]
    close $channel
  }
  if {[lindex $preloads 0] ne [lindex $preloads 1]} { error "the preload differs from the read bench's" }
}

# A bench whose whole-macro read stops at one supply prints no figure and fails, whichever
# supply stops
foreach stopped {0.75 1.32} {
  check no_figure_when_read_stops_$stopped {
    set ::said {}
    set ::stopped $stopped
    rename agreement::say agreement::say_kept
    rename blocks::setup blocks::setup_kept
    rename blocks::run blocks::run_kept
    rename fit::read_blocks fit::read_blocks_kept
    rename agreement::model_reads agreement::model_reads_kept
    rename agreement::macro_read agreement::macro_read_kept
    proc agreement::say {name value} { lappend ::said $name }
    proc blocks::setup {folder corner} { file mkdir $folder; dict create name tt temp 27 header "" netlist "" }
    proc blocks::run {folder corner} {}
    proc fit::read_blocks {path} { known_blocks }
    proc agreement::model_reads {folder corner fit} { dict create 0.75 8.0 1.08 2.5 1.32 1.6 }
    proc agreement::macro_read {setup folder vdd} {
      if {$vdd == $::stopped} { agreement::fail "the whole-macro read at $vdd V did not finish: test" }
      dict get {0.75 8.2 1.08 2.6 1.32 1.7} $vdd
    }
    try {
      fails { agreement::main [list [file join $folder stops] tt] } "*no agreement figure*$stopped V*"
    } finally {
      foreach name {agreement::say blocks::setup blocks::run fit::read_blocks agreement::model_reads agreement::macro_read} {
        rename $name ""
        rename ${name}_kept $name
      }
    }
    equal [llength $::said] 0
  }
}

# ---------------------------------------------------------------- a run that stops

# A stand-in for ngspice on the PATH that writes the given log and output files, so that
# the checks on a finished run see a stopped one
proc fake_ngspice {bin log outputs status} {
  file mkdir $bin
  set path [file join $bin ngspice]
  set channel [open $path w]
  puts $channel "#!/bin/sh"
  puts $channel "cat <<'LOG'\n$log\nLOG"
  foreach output $outputs { puts $channel "echo 0 > $output" }
  puts $channel "exit $status"
  close $channel
  file attributes $path -permissions 0755
}

proc with_fake_ngspice {bin run script} {
  global env
  set kept $env(PATH)
  set old [pwd]
  set env(PATH) "[file normalize $bin]:$kept"
  cd $run
  try {
    uplevel 1 $script
  } finally {
    set env(PATH) $kept
    cd $old
  }
}

# a stand-in ngspice that prints LOG, writes FILES and exits with STATUS: the runner must fail
# with a message that matches PATTERN
proc failing_run {name log files status pattern} {
  global folder
  set run [file normalize [file join $folder $name]]
  file delete -force $run
  file mkdir $run
  fake_ngspice [file join $folder bin_$name] $log $files $status
  with_fake_ngspice [file join $folder bin_$name] $run {
    fails { blocks::ngspice $run "* deck\n" {read.dat} } $pattern
  }
}

check ngspice_timestep_too_small {
  failing_run stopped "doAnalyses: TRAN:  Timestep too small; time = 2.04636e-07\nTotal iterations = 10" \
    {read.dat} 0 "*Timestep too small*"
}

check ngspice_missing_output {
  failing_run unwritten "Total iterations = 10" {} 0 "*wrote no read.dat*"
}

check ngspice_exit_status {
  failing_run crashed "Total iterations = 10" {read.dat} 1 "*ended with*"
}

check ngspice_finished {
  set run [file normalize [file join $folder finished]]
  file delete -force $run
  file mkdir $run
  fake_ngspice [file join $folder bin_ok] "Total iterations = 10\nTransient timepoints = 4" {read.dat} 0
  with_fake_ngspice [file join $folder bin_ok] $run {
    set log [blocks::ngspice $run "* deck\n" {read.dat}]
    equal [dict get [blocks::cost $log] iterations] 10
  }
}
