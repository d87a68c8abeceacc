# Held phase search

namespace eval hold {
    variable stages 15
    variable lsb 30e-12
}

# Turn a buffered level into a bit
# A level between 20% and 80% of the supply is a buffer that has not resolved. It raises an error with the code
# HOLD UNDECIDED, which the step search answers by trying a nearby window.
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
    return -code error -errorcode {HOLD UNDECIDED} "level $volts V is not a full logic level of a $supply V supply"
}

# Build the frozen state of a phase as changed-node flags, p0 first
proc hold::ideal {phase} {
    variable stages
    set changed {}
    for {set node 0} {$node < $stages} {incr node} {
        if {$phase < $stages} {
            lappend changed [expr {$node <= $phase}]
        } else {
            lappend changed [expr {$node > $phase - $stages}]
        }
    }
    return $changed
}

# Decode the position of the ring's single edge from its node bits, as the logic does
# The reset pattern has even nodes low and odd nodes high. Phase 0 is just after p0 rises from it, 29 is the pattern
# itself. The count of nodes that differ from the reset pattern places the edge, and the half period is the one whose
# frozen state differs from the reading in fewer nodes, the rising half on a tie (rtl/khogro_reading.sv).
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

    # choose the nearer half period
    if {$count == 0} {
        set phase [expr {2 * $stages - 1}]
    } elseif {$count == $stages} {
        set phase [expr {$stages - 1}]
    } else {
        set rising [expr {$count - 1}]
        set falling [expr {2 * $stages - 1 - $count}]
        set phase $rising
        if {[distance $changed [ideal $falling]] < [distance $changed [ideal $rising]]} {
            set phase $falling
        }
    }
    if {$phase < $stages} {
        set front [expr {$phase + 1}]
    } else {
        set front [expr {$phase - $stages + 1}]
    }

    # allow a bubble within three nodes of the edge, where a feed-forward path lets a node switch before the node
    # that drives it, and reject any other node off the frozen state, which means a second edge
    set node 0
    foreach is $changed should [ideal $phase] {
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

# Count the nodes in which two changed-node lists differ
proc hold::distance {first second} {
    set count 0
    foreach a $first b $second {
        incr count [expr {$a != $b}]
    }
    return $count
}

# Tell whether a phase has stepped forward from a reference by less than half a period
proc hold::stepped {phase reference} {
    variable stages
    set advance [expr {($phase - $reference + 2 * $stages) % (2 * $stages)}]
    return [expr {$advance >= 1 && $advance < $stages}]
}

# Evaluate a predicate at the first window of a list that gives a decided reading
# A window close to the step freezes a node at its buffer's threshold, and the buffer can take longer than the run to
# resolve. The next window of the list is then tried. The window used and the value are returned, and a list of
# undecided windows raises the error code HOLD UNDECIDED again.
proc hold::evaluate {predicate windows} {
    foreach window $windows {
        if {![catch {{*}$predicate $window} value options]} {
            return [list $window $value]
        }
        if {[dict get $options -errorcode] ne {HOLD UNDECIDED}} {
            return -options $options $value
        }
        puts [format "hold: window %.4f ns undecided, %s" [expr {$window * 1e9}] $value]
    }
    return -code error -errorcode {HOLD UNDECIDED} "the reading stayed undecided at windows $windows: $value"
}

# Bisect for the point where a predicate turns true
# The predicate must be false at lower and true at upper. The interval is halved until it is no wider than resolution.
# Where the middle gives an undecided reading, a window a quarter of the interval above it and then one below it are
# tried, and at most twice the plain number of halvings are made. Where all three stay undecided the step lies at the
# middle, between two decided ends, so the search stops there if the interval is no wider than two resolutions.
# Each end that no evaluation reached is then checked, and the final interval is returned.
proc hold::bisect {predicate lower upper resolution {lower_known 0} {upper_known 0}} {
    if {!($lower < $upper) || !($resolution > 0)} {
        error "bisection from $lower to $upper to $resolution"
    }
    set limit [expr {2 * max(0, int(ceil(log(($upper - $lower) / $resolution) / log(2) - 1e-9))) + 1}]
    set step 0
    while {$upper - $lower > $resolution * (1 + 1e-9)} {
        if {[incr step] > $limit} {
            error "bisection from $lower to $upper did not reach $resolution in $limit steps"
        }
        set middle [expr {($lower + $upper) / 2.0}]
        set nudge [expr {($upper - $lower) / 4.0}]
        set windows [list $middle [expr {$middle + $nudge}] [expr {$middle - $nudge}]]
        if {[catch {evaluate $predicate $windows} result options]} {
            if {[dict get $options -errorcode] ne {HOLD UNDECIDED} || $upper - $lower > 2 * $resolution * (1 + 1e-9)} {
                return -options $options $result
            }
            puts [format "hold: the step lies at the undecided window %.4f ns" [expr {$middle * 1e9}]]
            break
        }
        lassign $result middle value
        if {$value} {
            set upper $middle
            set upper_known 1
        } else {
            set lower $middle
            set lower_known 1
        }
    }
    if {!$lower_known} {
        lassign [evaluate $predicate [list $lower]] -> value
        if {$value} {
            error "the step lies below the interval, at or before $lower"
        }
    }
    if {!$upper_known} {
        lassign [evaluate $predicate [list $upper]] -> value
        if {!$value} {
            error "the step lies above the interval, after $upper"
        }
    }
    return [list $lower $upper]
}

# Bracket the point where a predicate turns true, then bisect to a resolution
# The search starts from the interval from lower to upper and moves it down while the predicate is true at its lower
# end, or up while it is false at its upper end, doubling the interval at each move and making at most moves of them.
# An end with an undecided reading moves outward by a quarter of the interval. known holds the predicate's value at
# lower or upper where the caller has it already. The final interval is returned.
proc hold::find_step {predicate lower upper resolution moves {known {}}} {
    if {!($lower < $upper) || !($resolution > 0) || ![string is integer -strict $moves] || $moves < 0} {
        error "step search from $lower to $upper to $resolution in $moves moves"
    }
    set width [expr {$upper - $lower}]

    # move down while the step lies below
    if {[dict exists $known lower]} {
        set at_lower [dict get $known lower]
    } else {
        lassign [evaluate $predicate [list $lower [expr {$lower - $width / 4.0}]]] lower at_lower
    }
    set move 0
    while {$at_lower} {
        if {$move >= $moves} {
            error "the step lies below the interval, at or before $lower after $moves moves"
        }
        incr move
        set upper $lower
        set width [expr {2 * $width}]
        set lower [expr {$lower - $width}]
        lassign [evaluate $predicate [list $lower [expr {$lower - $width / 4.0}]]] lower at_lower
        dict set known upper 1
    }

    # move up while the step lies above
    if {[dict exists $known upper]} {
        set at_upper [dict get $known upper]
    } else {
        lassign [evaluate $predicate [list $upper [expr {$upper + $width / 4.0}]]] upper at_upper
    }
    while {!$at_upper} {
        if {$move >= $moves} {
            error "the step lies above the interval, after $upper after $moves moves"
        }
        incr move
        set lower $upper
        set width [expr {2 * $width}]
        set upper [expr {$upper + $width}]
        lassign [evaluate $predicate [list $upper [expr {$upper + $width / 4.0}]]] upper at_upper
    }

    # halve down to the resolution
    return [bisect $predicate $lower $upper $resolution 1 1]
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
# window of length lower after the short gap. The search after the short gap starts from lower to upper and moves its
# interval at most short_moves times. The search after the long gap starts from the short gap's final interval and
# moves it at most long_moves times. Both end within resolution. The drift is in LSB and positive when the held phase
# moves forward during the longer gap, so that the step comes sooner.
proc hold::drift {simulate short_gap long_gap lower upper resolution short_moves long_moves} {
    variable lsb
    set reference [phase [{*}$simulate $short_gap $lower]]
    puts [format "hold: reference phase %d at window %.4f ns" $reference [expr {$lower * 1e9}]]

    # search after the short gap
    set short [find_step [list hold::window_stepped $simulate $short_gap $reference] $lower $upper $resolution \
        $short_moves [dict create lower 0]]
    puts [format "hold: after the short gap the phase steps between %.4f and %.4f ns" \
        [expr {[lindex $short 0] * 1e9}] [expr {[lindex $short 1] * 1e9}]]

    # search after the long gap near the first step
    set long [find_step [list hold::window_stepped $simulate $long_gap $reference] {*}$short $resolution \
        $long_moves]
    puts [format "hold: after the long gap the phase steps between %.4f and %.4f ns" \
        [expr {[lindex $long 0] * 1e9}] [expr {[lindex $long 1] * 1e9}]]

    # take the middle of each final interval
    set short_step [expr {([lindex $short 0] + [lindex $short 1]) / 2.0}]
    set long_step [expr {([lindex $long 0] + [lindex $long 1]) / 2.0}]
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

# Turn the final levels of a run into node bits
# Nodes frozen mid-edge keep moving after the freeze, and one near its buffer's threshold can cross it at any time
# after it, so every run is read at the same time after its window, its end.
proc hold::bits {levels} {
    set supply [dict get $levels supply]
    set bits {}
    foreach final [dict get $levels final] {
        lappend bits [bit $final $supply]
    }
    return $bits
}

# List the nodes whose reading changed or was undecided 1 ns before the end of a run
proc hold::moved {levels} {
    set supply [dict get $levels supply]
    set nodes {}
    set node 0
    foreach early [dict get $levels early] final [dict get $levels final] {
        if {[catch {expr {[bit $early $supply] != [bit $final $supply]}} changed] || $changed} {
            lappend nodes $node
        }
        incr node
    }
    return $nodes
}
