# Hold bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set code [file join $root benches hold_search.tcl]
if {[catch {source $code} message]} {
    puts stderr "test_hold: cannot load $code: $message"
    exit 1
}
set cases [file join $root tests cases]
set passed 0
set missed 0

# Keep one case's verdict
proc verdict {name miss} {
    global passed missed
    if {$miss eq ""} {
        puts "case $name: pass"
        incr passed
    } else {
        puts "case $name: MISS $miss"
        incr missed
    }
    flush stdout
}

# Run a case body that must return an empty string, and count an error as a miss
proc check {name body} {
    if {[catch {uplevel #0 $body} result]} {
        verdict $name "error: $result"
    } else {
        verdict $name $result
    }
}

# Run a case body that must fail with an error message matching a pattern
proc rejects {name pattern body} {
    if {![catch {uplevel #0 $body} result]} {
        verdict $name "accepted it and returned '$result'"
    } elseif {![regexp -- $pattern $result]} {
        verdict $name "failed with the wrong reason: $result"
    } else {
        verdict $name ""
    }
}

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Write the node bits of a clean single-edge ring at a phase, for the synthetic simulator
proc encode {phase} {
    set bits {}
    for {set node 0} {$node < 15} {incr node} {
        set reset [expr {$node % 2}]
        set changed [expr {$phase < 15 ? $node <= $phase : $node > $phase - 15}]
        lappend bits [expr {$changed ? 1 - $reset : $reset}]
    }
    return $bits
}

# Simulate a ring whose held phase reads 20 up to its first step for the gap and then steps every raw step
# Readings within half the undecided band of a step raise the error that a buffer still between the rails raises.
proc synthetic {first_steps raw band gap window} {
    global evaluations
    incr evaluations
    set first [dict get $first_steps $gap]
    if {$window < $first - $band / 2.0} {
        return [encode 20]
    }
    set steps [expr {int(floor(($window - $first) / $raw))}]
    foreach step [list $steps [expr {$steps + 1}]] {
        if {abs($window - $first - $step * $raw) < $band / 2.0} {
            return -code error -errorcode {HOLD UNDECIDED} "level 0.66 V is not a full logic level of a 1.32 V supply"
        }
    }
    return [encode [expr {(21 + $steps) % 30}]]
}

# Read the drift cases
proc drift_cases {} {
    set cases {}
    foreach line [split [read_case hold_drift_cases.txt] "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6} {
            error "drift case line '$line' has [llength $line] fields, not 6"
        }
        lassign $line name short long raw band expected
        foreach value [list $short $long $raw $band $expected] {
            if {![string is double -strict $value]} {
                error "drift case line '$line' holds '$value', not a number"
            }
        }
        lappend cases [list $name [expr {$short * 1e-9}] [expr {$long * 1e-9}] [expr {$raw * 1e-12}] \
            [expr {$band * 1e-12}] $expected]
    }
    if {$cases eq ""} {
        error "no drift cases"
    }
    return $cases
}

# Run the bench's search on a synthetic ring
proc search {short long raw band} {
    global evaluations
    set evaluations 0
    set simulate [list synthetic [dict create 5e-9 $short 25e-9 $long] $raw $band]
    return [hold::drift $simulate 5e-9 25e-9 1.000e-9 1.016e-9 1e-12 2 5]
}

puts "test_hold: phase decode"
if {[catch {read_case hold_levels.txt} levels_text]} {
    verdict "decode cases read" $levels_text
    set levels_text ""
}
foreach line [split $levels_text "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set volts [lassign $line expected]
    check "decode phase $expected" {
        set bits {}
        foreach level $volts {
            lappend bits [hold::bit $level 1.32]
        }
        set phase [hold::phase $bits]
        expr {$phase == $expected ? "" : "decoded $phase"}
    }
}
check "decode agrees with the synthetic encoder at every phase" {
    set wrong {}
    for {set phase 0} {$phase < 30} {incr phase} {
        if {[hold::phase [encode $phase]] != $phase} {
            lappend wrong $phase
        }
    }
    expr {$wrong eq "" ? "" : "phases $wrong decoded wrong"}
}
rejects "decode rejects a second edge" {more than one edge} {
    hold::phase {1 0 1 1 0 1 0 1 0 0 1 1 0 1 0}
}
rejects "decode rejects 14 nodes" {not 15} {
    hold::phase {1 0 1 1 1 1 0 1 0 1 0 1 0 1}
}
rejects "level rejects a mid-rail node" {not a full logic level} {
    hold::bit 0.66 1.32
}
rejects "level rejects a word" {not a number} {
    hold::bit high 1.32
}

puts "test_hold: step search"
foreach step {1.0071e-9 1.0003e-9 1.0158e-9} {
    check "bisection finds a step at [format %.4f [expr {$step * 1e9}]] ns within 0.25 ps" {
        lassign [hold::bisect [list apply {{step window} {expr {$window >= $step}}} $step] 1.000e-9 1.016e-9 0.5e-12 1] \
            below above
        set estimate [expr {($below + $above) / 2.0}]
        if {abs($above - $below - 0.5e-12) > 1e-18} {
            set result "final interval [expr {($above - $below) * 1e12}] ps, not 0.5 ps"
        } elseif {!($below <= $step && $step <= $above)} {
            set result "interval [expr {$below * 1e9}] to [expr {$above * 1e9}] ns misses the step"
        } elseif {abs($estimate - $step) > 0.25e-12} {
            set result "estimate [expr {$estimate * 1e9}] ns"
        } else {
            set result ""
        }
    }
}
rejects "bisection rejects a step below the interval" {below the interval} {
    hold::bisect [list apply {{window} {expr {$window >= 0.99e-9}}}] 1.000e-9 1.016e-9 0.5e-12
}
rejects "bisection rejects a step above the interval" {above the interval} {
    hold::bisect [list apply {{window} {expr {$window >= 1.02e-9}}}] 1.000e-9 1.016e-9 0.5e-12
}
foreach {step lower upper} {1.0310e-9 1.000e-9 1.016e-9 0.9700e-9 1.0100e-9 1.0110e-9 1.0110e-9 1.0100e-9 1.0110e-9} {
    check "search finds a step at [format %.4f [expr {$step * 1e9}]] ns from [format %.4f [expr {$lower * 1e9}]] ns" {
        set evaluations 0
        set predicate [list apply {{step window} {incr ::evaluations; expr {$window >= $step}}} $step]
        lassign [hold::find_step $predicate $lower $upper 1e-12 5] below above
        if {!($below <= $step && $step <= $above) || $above - $below > 1.000001e-12} {
            set result "interval [expr {$below * 1e9}] to [expr {$above * 1e9}] ns"
        } elseif {$evaluations > 12} {
            set result "$evaluations evaluations"
        } else {
            set result ""
        }
    }
}
rejects "search stops after its moves below" {below the interval.*after 2 moves} {
    hold::find_step [list apply {{window} {expr {$window >= 0.9e-9}}}] 1.000e-9 1.016e-9 1e-12 2
}
rejects "search stops after its moves above" {above the interval.*after 2 moves} {
    hold::find_step [list apply {{window} {expr {$window >= 1.2e-9}}}] 1.000e-9 1.016e-9 1e-12 2
}
check "search tries beside an undecided middle" {
    set predicate [list apply {{window} {
        if {abs($window - 1.008e-9) < 1e-15} {
            return -code error -errorcode {HOLD UNDECIDED} "level 0.66 V is not a full logic level"
        }
        expr {$window >= 1.0079e-9}
    }}]
    lassign [hold::find_step $predicate 1.000e-9 1.016e-9 1e-12 2 {lower 0}] below above
    expr {$below <= 1.0079e-9 && 1.0079e-9 <= $above && $above - $below <= 1.000001e-12 ? "" : "interval $below to $above"}
}
check "search stops at a middle undecided over 0.9 ps, with the step inside 2 ps" {
    set predicate [list apply {{window} {
        if {abs($window - 1.0079e-9) < 0.45e-12} {
            return -code error -errorcode {HOLD UNDECIDED} "level 0.66 V is not a full logic level"
        }
        expr {$window >= 1.0079e-9}
    }}]
    lassign [hold::find_step $predicate 1.000e-9 1.016e-9 1e-12 2 {lower 0}] below above
    expr {$below <= 1.0079e-9 && 1.0079e-9 <= $above && $above - $below <= 2.000001e-12 ? "" : "interval $below to $above"}
}
rejects "search gives up on readings undecided over 6 ps" {stayed undecided} {
    hold::find_step [list apply {{window} {
        if {abs($window - 1.008e-9) < 3e-12} {
            return -code error -errorcode {HOLD UNDECIDED} "level 0.66 V is not a full logic level"
        }
        expr {$window >= 1.008e-9}
    }}] 1.000e-9 1.016e-9 1e-12 2 {lower 0}
}
rejects "search passes on a failed run at once" {the run failed} {
    hold::find_step [list apply {{window} {error "the run failed: Timestep too small"}}] 1.000e-9 1.016e-9 1e-12 2
}

puts "test_hold: drift sign and size"
if {[catch {drift_cases} drift_list]} {
    verdict "drift cases read" $drift_list
    set drift_list {}
}
foreach case $drift_list {
    lassign $case name short long raw band expected
    check "drift case $name gives $expected LSB within 0.034 LSB" {
        lassign [search $short $long $raw $band] drift short_step long_step
        if {abs($drift - $expected) > 0.034} {
            set result "drift $drift LSB"
        } elseif {$evaluations > 24} {
            set result "$evaluations simulations"
        } else {
            set result ""
        }
    }
}
rejects "drift rejects a step 80 ps earlier after the long gap" {below the interval.*after 5 moves} {
    search 1.0105e-9 0.9305e-9 25e-12 0
}
rejects "drift rejects a garbled run" {unreadable level line} {
    hold::drift [list apply {{gap window} {hold::bits [hold::read_levels [read_case hold_run_garbled.log]]}}] \
        5e-9 25e-9 1.000e-9 1.016e-9 1e-12 2 5
}

puts "test_hold: simulation output"
check "run log gives its 15 levels at both times" {
    set levels [hold::read_levels [read_case hold_run.log]]
    set bits [hold::bits $levels]
    set phase [hold::phase $bits]
    expr {[dict get $levels supply] == 1.32 && $phase == 3 ? "" : "supply [dict get $levels supply], phase $phase"}
}
rejects "run log missing a node" {no final level of node 7} {
    hold::read_levels [read_case hold_run_missing.log]
}
rejects "run log with a garbled level" {unreadable level line} {
    hold::read_levels [read_case hold_run_garbled.log]
}
rejects "run log of a failed simulation" {the run failed} {
    hold::read_levels [read_case hold_run_failed.log]
}
check "run log with a node still moving reads its final levels and names the node" {
    set levels [hold::read_levels [read_case hold_run_moving.log]]
    set phase [hold::phase [hold::bits $levels]]
    set moved [hold::moved $levels]
    expr {$phase == 3 && $moved eq "3" ? "" : "phase $phase, moved nodes '$moved'"}
}
check "run log with a buffer resolving late reads its final levels and names the node" {
    set levels [hold::read_levels [read_case hold_run_unresolved.log]]
    set phase [hold::phase [hold::bits $levels]]
    set moved [hold::moved $levels]
    expr {$phase == 16 && $moved eq "1" ? "" : "phase $phase, moved nodes '$moved'"}
}
check "run log with a final level between the rails is undecided" {
    if {![catch {hold::bits [hold::read_levels [read_case hold_run_mid_final.log]]} message options]} {
        set result "accepted it"
    } elseif {[dict get $options -errorcode] ne {HOLD UNDECIDED} || ![string match "*0.61 V*" $message]} {
        set result "failed with '$message', code [dict get $options -errorcode]"
    } else {
        set result ""
    }
}
rejects "empty run log" {no supply} {
    hold::read_levels ""
}

puts "$passed passed, $missed missed"
exit 0
