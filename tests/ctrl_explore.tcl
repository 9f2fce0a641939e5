#!/usr/bin/env tclsh
# Controller equation explorer

# Read the options: -doc FILE, -dread 0|1 (D may change during a read), -limit STATES
set here [file dirname [file normalize [info script]]]
set option(-doc) [file normalize [file join $here .. doc ctrl.md]]
set option(-dread) 1
set option(-limit) 400000
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr "unknown option $key"
        exit 2
    }
    set option($key) $value
}
set columns {0 15}

# Parse the equation tables
proc parse_tables {file} {
    if {[catch {open $file r} channel]} {
        puts stderr "cannot read $file"
        exit 2
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set elements {}
    set shorthands {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match |* $line]} continue
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim [string map {` ""} $cell]]
        }
        set name [lindex $cells 0]
        if {![regexp {^[A-Z][A-Z0-9]*$} $name]} continue
        if {[llength $cells] == 4} {
            lassign $cells name set reset init
            if {![regexp {^[01]$} $init]} {set init -}
            lappend elements [list $name $set $reset $init]
        } elseif {[llength $cells] == 2} {
            dict set shorthands $name [lindex $cells 1]
        }
    }
    return [list $elements $shorthands]
}

# Translate one function into a Tcl expression
proc translate {function shorthands known} {
    set out ""
    set rest [string map [list \u00b7 " && " + " || " \u00ac !] $function]
    while {[string length $rest]} {
        if {[regexp {^([A-Z][A-Z0-9]*)(.*)$} $rest -> word rest]} {
            if {[dict exists $shorthands $word]} {
                append out "([translate [dict get $shorthands $word] $shorthands $known])"
            } elseif {$word in $known} {
                append out "\$$word"
            } else {
                error "unknown signal $word in \"$function\""
            }
        } elseif {[regexp {^(\s+|&&|\|\||!|\(|\))(.*)$} $rest -> token rest]} {
            append out $token
        } else {
            error "cannot read \"$rest\" in \"$function\""
        }
    }
    return $out
}

lassign [parse_tables $option(-doc)] elements shorthands
if {![llength $elements]} {
    puts stderr "no set and reset table in $option(-doc)"
    exit 2
}
set element_names [lmap element $elements {lindex $element 0}]
puts "reading $option(-doc)"
puts "  elements: $element_names"
puts "  shorthands: [dict keys $shorthands]"

# Name the state vector
set array_names {WL WLUP WLDN PDONE ALLB NONE QUIET WOK WBAD}
foreach c $columns {
    lappend array_names BL$c BLB$c S$c RD$c F$c
}
set names [concat {RR WR} $element_names $array_names]
set index 0
foreach name $names {
    set position($name) $index
    incr index
}
set inputs {RR WR PDONE ALLB QUIET WOK WBAD WLUP WLDN}

# Build the controller's excitation procedure
set body "lassign \[split \$state {}\] $names\nset excited {}\nset conflicts {}\n"
foreach element $elements {
    lassign $element name set reset init
    set known [concat $inputs $element_names]
    if {[catch {
        set set_expression [translate $set $shorthands $known]
        set reset_expression [translate $reset $shorthands $known]
    } message]} {
        puts stderr "$name: $message"
        exit 2
    }
    append body "set s \[expr {$set_expression}\]\n"
    append body "set r \[expr {$reset_expression}\]\n"
    append body "if {\$s && \$r} {lappend conflicts $name}\n"
    append body "if {\$$name ? \$r : \$s} {lappend excited $name}\n"
}
append body "return \[list \$excited \$conflicts\]\n"
proc controller_excitation {state} $body

# Find the array gates whose output differs from their function
proc array_gates {state} {
    global names
    lassign [split $state ""] {*}$names
    set excited {}
    if {$WLUP != ($WL == 2)} {lappend excited WLUP}
    if {$WLDN != ($WL == 0)} {lappend excited WLDN}
    if {$PDONE != ($BL15 == 2 && $BLB15 == 2)} {lappend excited PDONE}
    if {$RD0 != ($BL0 == 0 || $BLB0 == 0)} {lappend excited RD0}
    if {$RD15 != ($BL15 == 0 || $BLB15 == 0)} {lappend excited RD15}
    if {$WOK != ($BL0 == 0 && $BL15 == 0)} {lappend excited WOK}
    if {$WBAD != ($BLB0 == 0 || $BLB15 == 0)} {lappend excited WBAD}
    return $excited
}

# Settle the completion trees at once: their gates are taken to settle within any phase
# of the handshake (a bitline swing and several gate delays), so they are never stale
proc settle_trees {state} {
    global names position
    lassign [split $state ""] {*}$names
    set ALLB [expr {!($RD0 && $RD15)}]
    set NONE [expr {!($RD0 || $RD15)}]
    set QUIET [expr {$NONE && !$WOK && !$WBAD}]
    foreach name {ALLB NONE QUIET} {
        set state [string replace $state $position($name) $position($name) [set $name]]
    }
    return $state
}

# List the moves of the client, the wordline, the bitlines and the cells.
# Two columns stand for the sixteen: column 0, and column 15 at the far end, whose
# bitlines give PDONE and which the precharge reaches last. A bitline has three levels:
# 2 above the PDONE trip, 1 between, 0 below the read-detector trip. Each column is kept
# in the form where its data bit is 0, so its write driver pulls BL; a change of D swaps
# the column's bitlines and inverts its cell, which is the same column seen from the
# other side. GOOD and BAD follow the detector-trip crossings of BL and BLB.
proc environment_moves {state} {
    global names columns option
    lassign [split $state ""] {*}$names
    set moves {}
    set idle_client [expr {!$RR && !$WR && !$RA && !$WA}]
    if {$idle_client} {
        lappend moves {RR+ RR 1} {WR+ WR 1}
    }
    if {$RR && $RA} {lappend moves {RR- RR 0}}
    if {$WR && $WA} {lappend moves {WR- WR 0}}

    # data changes: swap the column's bitlines and invert its cell
    if {$idle_client || ($option(-dread) && !$WR && !$WA)} {
        foreach c $columns {
            lappend moves [list D$c~ BL$c [set BLB$c] BLB$c [set BL$c] S$c [expr {![set S$c]}]]
        }
    }

    # wordline follows WLEN through the decoder
    if {$WLEN && $WL < 2} {lappend moves [list WL+ WL [expr {$WL + 1}]]}
    if {!$WLEN && $WL > 0} {lappend moves [list WL- WL [expr {$WL - 1}]]}

    # bitlines: precharge, write driver on BL, cell on the side of its 0
    set others_high [expr {$BL0 == 2 && $BLB0 == 2}]
    foreach c $columns {
        set cell_side [expr {[set S$c] ? "BLB" : "BL"}]
        foreach side {BL BLB} {
            set level [set $side$c]
            set pulled [expr {($WE && $side eq "BL") || ($WL >= 1 && $side eq $cell_side)}]
            if {$PRE && !$pulled && $level < 2} {
                if {$c == 15 && $level == 1 && !$others_high} continue
                set move [list $side$c+ $side$c [expr {$level + 1}]]
                set other [expr {$side eq "BL" ? [set BLB$c] : [set BL$c]}]
                if {$level + 1 == 2 && $other == 2} {lappend move F$c 0}
                lappend moves $move
            }
            if {!$PRE && $pulled && $level > 0} {
                set move [list $side$c- $side$c [expr {$level - 1}]]
                if {$WE && $side eq "BL"} {lappend move F$c 1}
                lappend moves $move
            }
        }

        # a cell holding 1 flips to D (0) once its driven bitline is low
        if {$WL >= 1 && $WE && [set S$c] && [set BL$c] == 0} {
            lappend moves [list S$c~ S$c 0]
        }
    }
    return $moves
}

# Return the excited controller elements and array gates, and any S-R conflict
proc excitation {state} {
    global excitation_cache
    if {[info exists excitation_cache($state)]} {
        set result $excitation_cache($state)
        unset excitation_cache($state)
        return $result
    }
    lassign [controller_excitation $state] controller conflicts
    return [list $controller [array_gates $state] $conflicts]
}

# Record one finding, keeping the first example
proc record {kind detail example} {
    global findings finding_example
    if {![info exists findings($kind,$detail)]} {
        set findings($kind,$detail) 0
        set finding_example($kind,$detail) $example
    }
    incr findings($kind,$detail)
}

# Check a state against the rules that hold everywhere
proc check_state {state} {
    global names
    lassign [split $state ""] {*}$names
    if {$PRE && $WL >= 1} {record protocol "precharge on with a wordline above its low trip" $state}
    if {$PRE && $WE} {record protocol "precharge on against the write drivers" $state}
    if {$WE && ($RR || $RA)} {record protocol "write drivers on in a read" $state}
    if {$RE && !$RR && !$RA} {record protocol "latches open outside a read" $state}
    if {$RA && $WA} {record protocol "both acknowledges high" $state}
}

# Check one transition against the handshake and array rules
proc check_move {label state} {
    global names columns
    lassign [split $state ""] {*}$names
    set all_high [expr {$BL0 == 2 && $BLB0 == 2 && $BL15 == 2 && $BLB15 == 2}]
    switch -- $label {
        RA+ {
            if {!$RR || !$RE} {record protocol "RA rises outside an open read" $state}
            foreach c $columns {
                set low [expr {[set S$c] ? "BLB" : "BL"}]
                set high [expr {[set S$c] ? "BL" : "BLB"}]
                if {[set $low$c] != 0 || [set $high$c] != 2 || [set F$c]} {
                    record protocol "RA rises before every column has resolved its own cell" $state
                }
            }
        }
        WA+ {
            if {!$WR || !$RB || $WE || $WL == 0} {record protocol "WA rises outside a read-back" $state}
            foreach c $columns {
                if {[set S$c]} {record protocol "WA rises over a cell that does not hold D" $state}
                if {[set BL$c] != 0 || [set BLB$c] != 2 || [set F$c]} {
                    record protocol "WA rises without a fresh read-back of every column" $state
                }
            }
        }
        RA- - WA- {
            set request [expr {$label eq "RA-" ? $RR : $WR}]
            if {$request || !$PRE || !$PDONE || !$NONE || !$ALLB || $WOK || $WBAD} {
                record protocol "an acknowledge falls before the array is precharged and quiet" $state
            }
            if {!$all_high} {record protocol "an acknowledge falls before every bitline is precharged" $state}
        }
        PRE- {
            if {!$all_high} {record protocol "precharge ends before every bitline is high" $state}
            if {!$NONE || !$ALLB || $WOK || $WBAD || $RD0 || $RD15} {record protocol "precharge ends with a stale completion" $state}
        }
        PRE+ {
            if {$WL != 0} {record protocol "precharge starts with a wordline up" $state}
            if {$RE} {record protocol "precharge starts with the latches open" $state}
        }
        WLEN+ {
            if {$WE && ($BL0 != 0 || $BL15 != 0)} {record protocol "wordline opens before the drive is complete" $state}
        }
        WLEN- {
            if {$WE && $WL != 2} {record protocol "write pulse ends before the wordline is up at column 15" $state}
            if {$WL != 2} {record protocol "a wordline pulse is withdrawn before it reaches column 15" $state}
        }
        WE+ {
            if {$WL != 0} {record protocol "write drivers turn on with a wordline up" $state}
        }
        WE- {
            if {$WL != 0} {record protocol "write drivers turn off with a wordline up" $state}
        }
    }
}

# Set the initial states: INIT with either value in each cell
set queue {}
foreach cells {{0 0} {0 1} {1 0} {1 1}} {
    set values {}
    foreach name $names {
        switch -- $name {
            WLDN - PDONE - ALLB - NONE - QUIET {lappend values 1}
            BL0 - BLB0 - BL15 - BLB15 {lappend values 2}
            S0 {lappend values [lindex $cells 0]}
            S15 {lappend values [lindex $cells 1]}
            default {
                set init 0
                foreach element $elements {
                    if {[lindex $element 0] eq $name && [lindex $element 3] eq "1"} {set init 1}
                }
                lappend values $init
            }
        }
    }
    set state [settle_trees [join $values ""]]

    # settle the elements that have no INIT value, gates feeding gates included
    set changed 1
    while {$changed} {
        set changed 0
        foreach element $elements {
            lassign $element name set reset init
            if {$init eq "-" && $name in [lindex [controller_excitation $state] 0]} {
                set value [string index $state $position($name)]
                set state [string replace $state $position($name) $position($name) [expr {!$value}]]
                set changed 1
            }
        }
    }
    if {![info exists seen($state)]} {
        set seen($state) [llength $queue]
        lappend queue $state
    }
}
set initial_count [llength $queue]
puts "exploring from $initial_count INIT states (cells 00 01 10 11), D changes during reads: $option(-dread)"

# Explore every interleaving
set successors {}
set head 0
set edges 0
array set labels_seen {}
set retry_seen 0
set start [clock milliseconds]
while {$head < [llength $queue]} {
    set state [lindex $queue $head]
    incr head
    if {$head % 2000 == 0} {
        puts "  explored $head states, [llength $queue] found, [expr {([clock milliseconds] - $start) / 1000}] s"
        flush stdout
    }
    if {[llength $queue] > $option(-limit)} {
        puts "stopped at the limit of $option(-limit) states"
        record limit "state limit reached" $state
        break
    }
    check_state $state
    lassign [excitation $state] controller gates conflicts
    foreach name $conflicts {record conflict $name $state}
    set moves {}
    foreach name [concat $controller $gates] {
        set value [string index $state $position($name)]
        lappend moves [list $name[expr {$value ? "-" : "+"}] $name [expr {!$value}]]
    }
    lappend moves {*}[environment_moves $state]
    if {![llength $moves]} {record deadlock "no move" $state}
    set next_ids {}
    foreach move $moves {
        set label [lindex $move 0]
        set fired [lindex $move 1]
        set next $state
        foreach {name value} [lrange $move 1 end] {
            set next [string replace $next $position($name) $position($name) $value]
        }
        set next [settle_trees $next]
        set labels_seen($label) 1
        incr edges
        check_move $label $state
        if {$label eq "RB-" && [string index $state $position(WBAD)] && [string index $state $position(WR)]} {
            set retry_seen 1
        }
        if {[info exists seen($next)]} {
            set next_id $seen($next)
            if {[info exists excitation_cache($next)]} {
                lassign $excitation_cache($next) next_controller next_gates
            } else {
                lassign [controller_excitation $next] next_controller
                set next_gates [array_gates $next]
            }
        } else {
            set next_id [llength $queue]
            set seen($next) $next_id
            lappend queue $next
            lassign [controller_excitation $next] next_controller next_conflicts
            set next_gates [array_gates $next]
            set excitation_cache($next) [list $next_controller $next_gates $next_conflicts]
        }
        foreach name $controller {
            if {$name ne $fired && $name ni $next_controller} {record hazard "$name withdrawn by $label" $state}
        }
        foreach name $gates {
            if {$name ne $fired && $name ni $next_gates} {
                set phase [expr {[string index $state $position(WR)] || [string index $state $position(WA)] ? "write" : "read"}]
                record withdrawal "$name withdrawn by $label in a $phase" $state
            }
        }
        lappend next_ids $next_id
    }
    lappend successors $next_ids
}
set state_count [llength $queue]
set explored [llength $successors]
puts "explored $explored of $state_count states, $edges transitions, in [expr {([clock milliseconds] - $start) / 1000}] s"

# Find the states from which an idle state can be reached
puts "checking that every state can return to idle"
set reverse [lrepeat $state_count {}]
for {set id 0} {$id < $explored} {incr id} {
    foreach next [lindex $successors $id] {
        set list [lindex $reverse $next]
        lset reverse $next {}
        lappend list $id
        lset reverse $next $list
    }
}
unset successors
set can_idle [lrepeat $state_count 0]
set work {}
set quiet_names {RR WR RA WA WLEN WE RE RB}
for {set id 0} {$id < $state_count} {incr id} {
    set state [lindex $queue $id]
    set quiet [string index $state $position(PRE)]
    foreach name $quiet_names {
        if {[info exists position($name)] && [string index $state $position($name)]} {set quiet 0}
    }
    if {$quiet} {
        lset can_idle $id 1
        lappend work $id
    }
}
while {[llength $work]} {
    set id [lindex $work end]
    set work [lreplace $work end end]
    foreach previous [lindex $reverse $id] {
        if {![lindex $can_idle $previous]} {
            lset can_idle $previous 1
            lappend work $previous
        }
    }
}
set stuck [lsearch -exact $can_idle 0]
if {$stuck >= 0 && $stuck < $explored} {
    record trap "states from which no idle state can be reached" [lindex $queue $stuck]
}

# Show a state by name
proc show {state} {
    global names
    set text {}
    foreach name $names value [split $state ""] {lappend text $name=$value}
    return [join $text " "]
}

# Report every check
set passed 0
set failed 0
proc verdict {ok name {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS  $name"
    } else {
        incr failed
        puts "FAIL  $name"
        if {$detail ne ""} {puts $detail}
    }
}
proc findings_of {kind {pattern *}} {
    global findings finding_example
    set text {}
    foreach key [lsort [array names findings $kind,$pattern]] {
        set detail [string range $key [string length $kind,] end]
        lappend text "      $detail: $findings($key) times, first in"
        lappend text "        [show $finding_example($key)]"
    }
    return [join $text \n]
}

verdict [expr {![info exists findings(limit,state\ limit\ reached)]}] "state space explored to the end"
verdict [expr {![llength [array names findings deadlock,*]]}] "no deadlock" [findings_of deadlock]
foreach name $element_names {
    verdict [expr {![llength [array names findings "hazard,$name *"]]}] "no hazard on $name" [findings_of hazard "$name *"]
}
foreach name $element_names {
    verdict [expr {![info exists findings(conflict,$name)]}] "S and R of $name never both true" [findings_of conflict $name]
}
set rules {
    "precharge on with a wordline above its low trip"
    "precharge on against the write drivers"
    "write drivers on in a read"
    "latches open outside a read"
    "both acknowledges high"
    "RA rises outside an open read"
    "RA rises before every column has resolved its own cell"
    "WA rises outside a read-back"
    "WA rises over a cell that does not hold D"
    "WA rises without a fresh read-back of every column"
    "an acknowledge falls before the array is precharged and quiet"
    "an acknowledge falls before every bitline is precharged"
    "precharge ends before every bitline is high"
    "precharge ends with a stale completion"
    "precharge starts with a wordline up"
    "precharge starts with the latches open"
    "wordline opens before the drive is complete"
    "write pulse ends before the wordline is up at column 15"
    "a wordline pulse is withdrawn before it reaches column 15"
    "write drivers turn on with a wordline up"
    "write drivers turn off with a wordline up"
}
foreach rule $rules {
    verdict [expr {![info exists findings(protocol,$rule)]}] "never: $rule" [findings_of protocol $rule]
}
verdict [expr {![info exists findings(trap,states\ from\ which\ no\ idle\ state\ can\ be\ reached)]}] \
    "an idle state is reachable from every state" [findings_of trap]
foreach {label meaning} {RA+ "a read completes" WA+ "a write completes" S0~ "a cell is written"} {
    verdict [info exists labels_seen($label)] "reached: $meaning"
}
verdict $retry_seen "reached: a wrong read-back returns to the drive"

# List the array gates withdrawn before firing
if {[llength [array names findings withdrawal,*]]} {
    puts "array gates withdrawn before firing (not counted; each rests on a relative-timing argument):"
    puts [findings_of withdrawal]
} else {
    puts "no array gate is withdrawn before firing"
}
puts "$state_count reachable states"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
