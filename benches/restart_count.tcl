# Restart bench count read

source [file join [file dirname [info script]] codes.tcl]

namespace eval restart {
    variable start_count 255
    variable readings 3
    variable windows 2
}

# Read the supply that the deck echoes
proc restart::supply {lines} {
    foreach line $lines {
        if {[lindex $line 0] ne "restart_setup"} continue
        if {[llength $line] != 3 || [lindex $line 1] ne "vdd"} {error "garbled setup line: $line"}
        set vdd [lindex $line 2]
        if {![string is double -strict $vdd] || $vdd <= 0} {error "garbled setup line: $line"}
        return $vdd
    }
    error "no restart_setup line"
}

# Read each counter reading, bit 0 first, as a count
proc restart::counts {lines vdd} {
    variable readings
    set counts [lrepeat $readings {}]
    foreach line $lines {
        if {[lindex $line 0] ne "restart_reading"} continue
        if {[llength $line] != 10} {error "garbled reading line: $line"}
        set index [lindex $line 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= $readings} {error "garbled reading line: $line"}
        if {[lindex $counts $index] ne {}} {error "reading $index appears twice"}
        set count 0
        for {set bit 0} {$bit < 8} {incr bit} {
            set count [expr {$count | ([codes::level [lindex $line [expr {$bit + 2}]] $vdd] << $bit)}]
        }
        lset counts $index $count
    }
    for {set index 0} {$index < $readings} {incr index} {
        if {[lindex $counts $index] eq {}} {error "no reading $index"}
    }
    return $counts
}

# Read the rises of s in each window
proc restart::rises {lines} {
    variable windows
    set rises [lrepeat $windows {}]
    foreach line $lines {
        if {[lindex $line 0] ne "restart_rises"} continue
        if {[llength $line] != 3} {error "garbled rises line: $line"}
        lassign [lrange $line 1 2] window edges
        if {![string is integer -strict $window] || $window < 0 || $window >= $windows} {error "garbled rises line: $line"}
        if {![string is integer -strict $edges] || $edges <= 0} {error "garbled rises line: $line"}
        if {[lindex $rises $window] ne {}} {error "window $window appears twice"}
        lset rises $window $edges
    }
    for {set window 0} {$window < $windows} {incr window} {
        if {[lindex $rises $window] eq {}} {error "no rises for window $window"}
    }
    return $rises
}

# Give the counter's advance in each window, modulo 256
proc restart::advances {counts} {
    set result {}
    foreach before [lrange $counts 0 end-1] after [lrange $counts 1 end] {
        lappend result [expr {($after - $before) & 255}]
    }
    return $result
}

# Add the start's distance from 255 to every count lost or gained
# A start away from 255 counts as errors, because only q0 high gives stage 0 its slow first toggle.
proc restart::errors {counts rises} {
    variable start_count
    set errors [expr {abs([lindex $counts 0] - $start_count)}]
    foreach edges $rises advance [restart::advances $counts] {
        incr errors [expr {abs($edges - $advance)}]
    }
    return $errors
}

# Print the counts and the errors of a run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "restart_count: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set lines [codes::read_log [file join $env(SIGNOFF_DIR) run.log]]
        set vdd [restart::supply $lines]
        set counts [restart::counts $lines $vdd]
        set rises [restart::rises $lines]
        set errors [restart::errors $counts $rises]
    } message]} {
        puts stderr "restart_count: $message"
        exit 1
    }
    puts "restart: start count [lindex $counts 0]"
    foreach edges $rises advance [restart::advances $counts] window {0 1} {
        puts "restart: window $window, $edges rises of s, counter advanced $advance"
    }
    puts "count_errors = $errors"
}
