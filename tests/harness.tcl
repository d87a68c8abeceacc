# Measurement test harness

namespace eval harness {
    variable passed 0
    variable missed {}
}

# Record one case from its verdict
proc harness::verdict {name ok reason} {
    variable passed
    variable missed
    if {$ok} {
        puts "case $name: pass"
        incr passed
    } else {
        puts "case $name: MISS $reason"
        lappend missed $name
    }
    flush stdout
}

# Expect a number within a tolerance
proc harness::near {name value expected tolerance} {
    harness::verdict $name [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected within $tolerance"
}

# Expect a script to raise an error
proc harness::fails {name script} {
    set raised [catch {uplevel 1 $script} message]
    harness::verdict $name $raised "no error raised"
}

# Print the tally
proc harness::finish {} {
    variable passed
    variable missed
    puts "[expr {$passed}] passed, [llength $missed] missed"
    if {[llength $missed]} {puts "missed: [join $missed {, }]"}
}
