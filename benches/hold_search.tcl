# Held phase search

namespace eval hold {
    variable stages 15
    variable lsb 30e-12
}

# Turn a buffered level into a bit
# A level between 20% and 80% of the supply is a buffer that has not resolved, so it stops the measurement.
proc hold::bit {volts supply} {
    if {![string is double -strict $volts] || ![string is double -strict $supply] || $supply <= 0} {
        error "level '$volts' of supply '$supply' is not a number"
    }
    if {$volts > 0.8 * $supply} {
        return 1
    }
    if {$volts < 0.2 * $supply} {
        return 0
    }
    error "level $volts V is not a full logic level of a $supply V supply"
}

# Decode the position of the ring's single edge from its node bits, as the logic does
# The reset pattern has even nodes low and odd nodes high. Phase 0 is just after p0 rises from it, 29 is the pattern
# itself. The phase comes from the count of nodes that differ from the reset pattern and from whether p0 is among them.
proc hold::phase {bits} {
    variable stages
    if {[llength $bits] != $stages} {
        error "[llength $bits] node levels, not $stages"
    }

    # mark the nodes that differ from the reset pattern
    set changed {}
    set node 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "node level '$bit' is not a bit"
        }
        lappend changed [expr {$bit != $node % 2}]
        incr node
    }
    set count [tcl::mathop::+ {*}$changed]
    set unchanged [expr {$stages - $count}]

    # decode one run of changed nodes from p0 while p0 is high, or up to the last node after p0 has fallen back
    if {[lindex $changed 0]} {
        set phase [expr {$count - 1}]
        set front $count
        set run [concat [lrepeat $count 1] [lrepeat $unchanged 0]]
    } else {
        set phase [expr {2 * $stages - 1 - $count}]
        set front $unchanged
        set run [concat [lrepeat $unchanged 0] [lrepeat $count 1]]
    }

    # allow a bubble within three nodes of the edge, where a feed-forward path lets a node switch before the node
    # that drives it, and reject any other node off the run, which means a second edge
    set node 0
    foreach is $changed should $run {
        if {$is != $should} {
            set offset [expr {($node - $front) % $stages}]
            if {$offset > $stages / 2} {
                incr offset -$stages
            }
            if {$offset < -3 || $offset > 2} {
                error "node levels $bits hold more than one edge"
            }
        }
        incr node
    }
    return $phase
}

# Tell whether a phase has stepped forward from a reference by less than half a period
proc hold::stepped {phase reference} {
    variable stages
    set advance [expr {($phase - $reference + 2 * $stages) % (2 * $stages)}]
    return [expr {$advance >= 1 && $advance < $stages}]
}

# Bisect for the point where a predicate turns true
# The predicate must be false at lower and true at upper. The interval is halved count times, then each end that no
# evaluation reached is checked, and the final interval is returned.
proc hold::bisect {predicate lower upper count {lower_known 0}} {
    if {!($lower < $upper) || ![string is integer -strict $count] || $count < 1} {
        error "bisection from $lower to $upper in $count steps"
    }
    set upper_known 0
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        if {[{*}$predicate $middle]} {
            set upper $middle
            set upper_known 1
        } else {
            set lower $middle
            set lower_known 1
        }
    }
    if {!$lower_known && [{*}$predicate $lower]} {
        error "the step lies below the interval, at or before $lower"
    }
    if {!$upper_known && ![{*}$predicate $upper]} {
        error "the step lies above the interval, after $upper"
    }
    return [list $lower $upper]
}

# Run one window and tell whether its held phase has stepped from the reference
proc hold::window_stepped {simulate gap reference window} {
    set phase [phase [{*}$simulate $gap $window]]
    set result [stepped $phase $reference]
    puts [format "hold: gap %.1f ns, window %.4f ns, phase %d, %s" [expr {$gap * 1e9}] [expr {$window * 1e9}] $phase \
        [expr {$result ? "stepped" : "not stepped"}]]
    flush stdout
    return $result
}

# Measure the held phase drift between a short and a long gap
# simulate takes a gap and a second window length and returns the 15 node bits. The reference is the phase of the
# shortest window after the short gap, and both searches look for the window length at which it steps. The drift is
# in LSB and positive when the held phase moves forward during the longer gap, so that the step comes sooner.
proc hold::drift {simulate short_gap long_gap lower upper count} {
    variable lsb
    set reference [phase [{*}$simulate $short_gap $lower]]
    puts [format "hold: reference phase %d at window %.4f ns" $reference [expr {$lower * 1e9}]]

    # search after each gap
    set steps {}
    foreach gap [list $short_gap $long_gap] known {1 0} {
        lassign [bisect [list hold::window_stepped $simulate $gap $reference] $lower $upper $count $known] below above
        lappend steps [expr {($below + $above) / 2.0}]
    }
    lassign $steps short_step long_step
    return [list [expr {($short_step - $long_step) / $lsb}] $short_step $long_step]
}

# Read the levels that a hold run printed
# The run prints its supply, then each node 1 ns before its end and at its end. A failed run, a missing or repeated
# node, or a level that is not a number stops the measurement.
proc hold::read_levels {text} {
    variable stages
    foreach line [split $text "\n"] {
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|[Tt]imestep too small|simulation\(s\) aborted|interrupted due to error} $line]} {
            error "the run failed: [string trim $line]"
        }
    }

    # collect each printed level once
    set found [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^supply\M} $line]} {
            if {[dict exists $found supply] || ![regexp {^supply (\S+)$} $line -> volts] || ![string is double -strict $volts]} {
                error "unreadable or repeated supply line '$line'"
            }
            dict set found supply $volts
        } elseif {[regexp {^level\M} $line]} {
            if {![regexp {^level (early|final) (\d+) (\S+)$} $line -> when node volts] || ![string is double -strict $volts]} {
                error "unreadable level line '$line'"
            }
            if {[dict exists $found $when $node]} {
                error "node $node printed twice at its $when time"
            }
            dict set found $when $node $volts
        }
    }

    # require every node at both times
    if {![dict exists $found supply]} {
        error "the run printed no supply level"
    }
    set result [dict create supply [dict get $found supply]]
    foreach when {early final} {
        set levels {}
        for {set node 0} {$node < $stages} {incr node} {
            if {![dict exists $found $when $node]} {
                error "the run printed no $when level of node $node"
            }
            lappend levels [dict get $found $when $node]
        }
        dict set result $when $levels
    }
    return $result
}

# Turn the levels of a run into node bits, which must not change over its last nanosecond
proc hold::bits {levels} {
    set supply [dict get $levels supply]
    set bits {}
    set node 0
    foreach early [dict get $levels early] final [dict get $levels final] {
        set bit [bit $final $supply]
        if {[bit $early $supply] != $bit} {
            error "node $node still moved in the last nanosecond of the run"
        }
        lappend bits $bit
        incr node
    }
    return $bits
}
