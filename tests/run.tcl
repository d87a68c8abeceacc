# khogro test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

# Run one step and keep its verdict
proc step {name command} {
    global passed failed
    puts "test: $name"
    flush stdout
    if {[catch {exec -ignorestderr {*}$command >@ stdout 2>@ stderr} message]} {
        puts "test: $name FAILED ($message)"
        incr failed
    } else {
        puts "test: $name passed"
        incr passed
    }
    flush stdout
}

# Check the logic against the behavioural core
step "logic bench" {make -s logic}

# Test the benches' own measurements
foreach test [lsort [glob tests/test_*.tcl]] {
    step "measurement [file rootname [file tail $test]]" [list tclsh $test]
}

# Sign off every configuration
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match "*.limits.toml" $config]} continue
    step "signoff $config" [list signoff run $config]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
