# Boundary bench merge and error count tests
# Run from the project root: tclsh tests/test_boundary.tcl

source [file join benches boundary.tcl]

set root [pwd]
set work [file join $root build tests boundary]
file mkdir $work
set passed 0
set missed 0

# Check one case against its expected figures or its expected failure
proc check {name} {
    global root work
    set handle [open [file join tests cases boundary_$name.expect]]
    set expect {}
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        lappend expect $line
    }
    close $handle
    set lag {}
    set fails {}
    set limits {}
    foreach line $expect {
        switch -- [lindex $line 0] {
            lag { set lag [lindex $line 1] }
            fails { set fails [lindex $line 1] }
            default { lappend limits $line }
        }
    }
    if {$lag eq ""} { return "no lag in the expected figures" }
    set status [catch {
        set data [boundary::read_readings [file join tests cases boundary_$name.txt]]
        set readings [dict get $data readings]
        lassign [boundary::merge $readings $work $root $lag] rule_lag merged
        if {$rule_lag != $lag} { error "the merge ran with LAG $rule_lag" }
        boundary::analyze $readings $merged $lag
    } result]
    if {$fails ne ""} {
        if {!$status} { return "passed, but must fail with '$fails'" }
        if {![string match "*$fails*" $result]} { return "failed with '$result', not '$fails'" }
        return ""
    }
    if {$status} { return "failed: $result" }
    foreach limit $limits {
        lassign $limit figure low high
        if {![dict exists $result $figure]} { return "no figure $figure" }
        set value [dict get $result $figure]
        if {$value < $low || $value > $high} { return "$figure is $value, expected $low to $high" }
    }
    return ""
}

set names {}
foreach path [lsort [glob -nocomplain [file join tests cases boundary_*.expect]]] {
    lappend names [string range [file rootname [file tail $path]] 9 end]
}
if {[llength $names] == 0} {
    puts stderr "test_boundary: no cases in tests/cases"
    exit 1
}
puts "test_boundary: [llength $names] cases"
foreach name $names {
    set reason [check $name]
    if {$reason eq ""} {
        puts "case $name: pass"
        incr passed
    } else {
        puts "case $name: MISS $reason"
        incr missed
    }
}
puts "$passed passed, $missed missed"
