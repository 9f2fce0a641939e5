# Bench program tests
#
# The programs that benches/program.tcl writes: operation counts, expected data, the
# preload and the client's control commands, each against a known answer. Each test prints
# "ok NAME" or "not ok NAME - reason".

source [file join [file dirname [info script]] .. benches program.tcl]
source [file join [file dirname [info script]] testlib.tcl]

set folder [test_folder program]

proc read_lines {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  split [string trim $text] "\n"
}

proc count_kind {ops kind} {
  llength [lsearch -all -index 0 $ops $kind]
}

# March: 32 reads (512 bits) and 32 writes, the inverse of the checkerboard preloaded, the
# checkerboard and then its inverse written to every word, each write flipping all 16 bits
check march_counts {
  lassign [program_march] preload ops
  equal [count_kind $ops read] 32
  equal [count_kind $ops write] 32
  equal [format 0x%04X [lindex $preload 0]] 0xAAAA
  equal [format 0x%04X [lindex $preload 1]] 0x5555
  equal [lindex $ops 0] {write 0 21845}
  equal [lindex $ops 16] {read 0 21845}
  equal [lindex $ops 32] {write 0 43690}
}

check march_writes_invert {
  lassign [program_march] preload ops
  set contents $preload
  foreach op $ops {
    lassign $op kind word value
    if {$kind eq "write"} {
      if {$value != [inverse [lindex $contents $word]]} {
        error "word $word written with [format 0x%04X $value] over [format 0x%04X [lindex $contents $word]]"
      }
      lset contents $word $value
    } elseif {$value != [lindex $contents $word]} {
      error "word $word read expecting [format 0x%04X $value]"
    }
  }
}

# Directed: the four directed words where column 15 keeps its bit and the rest flip, and
# exactly the two all-flip writes marked as such
check directed_words_and_flips {
  write_program directed $folder
  set lines [read_lines [file join $folder program.txt]]
  foreach want {{write 0 0x7FFF} {write 1 0x8000} {write 2 0x0000} {write 3 0xFFFF}} {
    if {[lsearch -exact $lines [join $want " "]] < 0} { error "no '$want' in the program" }
  }
  equal [llength [lsearch -all $lines "* flip"]] 2
}

# Write: two writes, both flipping all 16 bits, both read back
check write_flips {
  write_program write $folder
  set lines [read_lines [file join $folder program.txt]]
  equal [llength [lsearch -all $lines "write * flip"]] 2
  equal [llength [lsearch -all $lines "read *"]] 2
}

# Preload: a 0 bit pulls q, a 1 bit pulls qb; word 0 of the march holds 0xAAAA
check preload_nodes {
  write_program march $folder
  set lines [read_lines [file join $folder preload.sp]]
  equal [llength [lsearch -all $lines "bpreload*"]] 256
  equal [lindex [lsearch -inline $lines "bpreload0c0 *"] 1] xw.xcore.xarray_xr0c0_q
  equal [lindex [lsearch -inline $lines "bpreload0c1 *"] 1] xw.xcore.xarray_xr0c1_qb
  equal [lindex [lsearch -inline $lines "bpreload1c0 *"] 1] xw.xcore.xarray_xr1c0_qb
}

# Client: a read of word 5 (0101) sets A0 and A2 high, A1 and A3 low, then raises RR
check client_address_bits {
  set lines [client_lines {{read 5 0xAAAA}}]
  set start [lsearch $lines "* read 5 0xAAAA"]
  equal [lrange $lines [expr {$start + 1}] [expr {$start + 5}]] [list \
    {alter vseta0 dc = $&benchvdd} {alter vseta1 dc = 0} {alter vseta2 dc = $&benchvdd} \
    {alter vseta3 dc = 0} {alter vsetrr dc = $&benchvdd}]
}

# Client: every handshake wait carries the step's bound and tests its own condition
check client_handshake_bound {
  set lines [wait_for {v(ra) > $&half} 100e-9]
  if {[lsearch -exact $lines {  let deadline = time[length(time)-1] + 100e-9}] < 0} { error "no bound in '$lines'" }
  if {[lsearch -exact $lines {    if v(ra)[last] gt half}] < 0} { error "no test of v(ra) rising in '$lines'" }
  set lines [wait_for {v(ra) < $&half} 100e-9]
  if {[lsearch -exact $lines {    if v(ra)[last] lt half}] < 0} { error "no test of v(ra) falling in '$lines'" }
}

# A time wait is tested against its bound less 1 ns: the stop itself is set to six digits
check client_time_wait {
  set lines [wait_time 250e-9]
  if {[lsearch -exact $lines {    if time[last] gt until - 1e-9}] < 0} { error "no tolerant test in '$lines'" }
}

check client_garbled_condition {
  fails {wait_for {v(ra) >= half}} "*cannot read condition*"
}

check program_unknown_bench {
  set script [file join [file dirname [info script]] .. benches program.tcl]
  if {![catch {exec tclsh $script nobench $folder} message]} { error "exit status 0" }
  if {![string match "*no program named nobench*" $message]} { error "said '$message'" }
}

# Read bench: D holds the complement of each word read (0x5555 read with D = 0xAAAA), set
# before RR rises; a march read leaves D alone
check read_data_complement {
  set lines [client_lines {{read 0 0x5555 complement}}]
  set start [lsearch $lines "* read 0 0x5555"]
  set request [lsearch $lines {alter vsetrr dc = $&benchvdd}]
  equal [lindex $lines [lsearch $lines "alter vsetd0 dc = *"]] {alter vsetd0 dc = 0}
  equal [lindex $lines [lsearch $lines "alter vsetd1 dc = *"]] {alter vsetd1 dc = $&benchvdd}
  if {[lsearch $lines "alter vsetd15 dc = *"] > $request} { error "D set after RR" }
  set lines [client_lines {{read 0 0x5555}}]
  if {[lsearch $lines "alter vsetd*"] >= 0} { error "a plain read sets D" }
}

# Wake: the step bound is lifted through a power-down cycle, from its first wait to Ready's
# rise, and through the idle, with the clock stopped; it returns, with a 2 ns settle, before
# the clock restarts after the idle and before any request
check bound_lifted_between_accesses {
  set lines [client_lines {{read 0 0xFFFF} {powerdown 0.2} {idle 2} {read 3 0xAAAA}}]
  set lifts [lsearch -all -exact $lines "set nostepsizelimit"]
  set returns [lsearch -all -exact $lines "unset nostepsizelimit"]
  set requests [lsearch -all -exact $lines {alter vsetrr dc = $&benchvdd}]
  equal [llength $lifts] 2
  equal [llength $returns] 2
  equal [llength $requests] 2
  set edge [lsearch -exact $lines {  stop when v(clk) > $&half}]
  set ready [lsearch -all -exact $lines {  stop when v(ready) > $&half}]
  set idle [lsearch -exact $lines {let until = time[length(time)-1] + 2e-6}]
  set restart [lsearch -exact $lines {alter vsetclken dc = $&benchvdd}]
  set idle_restart [lindex [lsearch -all -exact $lines {alter vsetclken dc = $&benchvdd}] end]
  if {!([lindex $requests 0] < [lindex $lifts 0] && [lindex $lifts 0] < $edge)} { error "power-down not lifted from its first wait" }
  if {!([lindex $ready end] < [lindex $returns 0] && [lindex $returns 0] < [lindex $lifts 1])} { error "bound not back after the wake's Ready" }
  if {!([lindex $lifts 1] < $idle && $idle < [lindex $returns 1] && [lindex $returns 1] < $idle_restart)} { error "idle not inside the lifted bound, clock stopped" }
  foreach return $returns {
    set settle [lindex $lines [expr {$return + 1}]]
    if {$settle ne {let until = time[length(time)-1] + 2e-9}} { error "no 2 ns settle after line $return: '$settle'" }
  }
  if {[lindex $requests end] < [lindex $returns end]} { error "a request while the bound is lifted" }
}

# Wake: PD's rise and fall are each followed by a 0.2 ns wait, so that the bridge sees them
# at once with the bound lifted
check pd_pinned_after_setting {
  set lines [client_lines {{powerdown 0.2}}]
  foreach setting {{alter vsetpd dc = $&benchvdd} {alter vsetpd dc = 0}} {
    set at [lsearch -exact $lines $setting]
    if {$at < 0} { error "no '$setting'" }
    equal [lindex $lines [expr {$at + 1}]] {let until = time[length(time)-1] + 0.2e-9}
  }
}

# Accesses alone never touch the bound
check accesses_keep_deck_bound {
  set lines [client_lines {{write 1 0x5555} {read 1 0x5555}}]
  if {[lsearch -glob $lines "*nostepsizelimit*"] >= 0} { error "an access changes the step bound" }
}

# Wake deck: a .tran with a largest step of its own would keep it through the dwells
check wake_deck_leaves_bound_to_step {
  set deck [read_lines [file join [file dirname [info script]] .. benches wake.sp]]
  set tran [lsearch -all -inline -regexp $deck {^\.tran\s}]
  equal [llength $tran] 1
  equal [llength [lindex $tran 0]] 3
}
