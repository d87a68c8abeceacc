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

# Simulate a ring whose held phase steps every 9 ps of window, first at the given window length for each gap
proc synthetic {first_steps gap window} {
    set first [dict get $first_steps $gap]
    set steps [expr {int(floor(($window - $first) / 9e-12)) + 1}]
    return [encode [expr {(20 + $steps) % 30}]]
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
        lassign [hold::bisect [list apply {{step window} {expr {$window >= $step}}} $step] 1.000e-9 1.016e-9 5 1] below above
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
    hold::bisect [list apply {{window} {expr {$window >= 0.99e-9}}}] 1.000e-9 1.016e-9 5
}
rejects "bisection rejects a step above the interval" {above the interval} {
    hold::bisect [list apply {{window} {expr {$window >= 1.02e-9}}}] 1.000e-9 1.016e-9 5
}

puts "test_hold: drift sign and size"
foreach {name short long expected} {
    "step later after the long gap gives -0.1 LSB" 1.0052e-9 1.0082e-9 -0.1
    "step earlier after the long gap gives +0.1 LSB" 1.0082e-9 1.0052e-9 0.1
    "step unmoved gives 0 LSB" 1.0061e-9 1.0061e-9 0.0
} {
    check $name {
        set simulate [list synthetic [dict create 5e-9 $short 25e-9 $long]]
        lassign [hold::drift $simulate 5e-9 25e-9 1.000e-9 1.016e-9 5] drift
        expr {abs($drift - $expected) <= 0.017 ? "" : "drift $drift LSB"}
    }
}
rejects "drift rejects a step that left the interval after the long gap" {below the interval} {
    hold::drift [list synthetic [dict create 5e-9 1.0052e-9 25e-9 0.9950e-9]] 5e-9 25e-9 1.000e-9 1.016e-9 5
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
rejects "run log with a node still moving" {still moved} {
    hold::bits [hold::read_levels [read_case hold_run_moving.log]]
}
rejects "empty run log" {no supply} {
    hold::read_levels ""
}

puts "$passed passed, $missed missed"
exit 0
