# Converter code samples

namespace eval codes {
    variable bits 15
    variable fraction_bits 3
    variable lsb_ps 30.0
    variable step_limit_ps 30.0
}

# Read the supply and interval that the deck echoes
proc codes::setup {lines} {
    foreach line $lines {
        if {[lindex $line 0] ne "code_setup"} continue
        if {[llength $line] != 5 || [lindex $line 1] ne "vdd" || [lindex $line 3] ne "interval_ps"} {
            error "garbled setup line: $line"
        }
        set vdd [lindex $line 2]
        set interval [lindex $line 4]
        if {![string is double -strict $vdd] || ![string is double -strict $interval] || $vdd <= 0 || $interval <= 0} {
            error "garbled setup line: $line"
        }
        return [list $vdd $interval]
    }
    error "no code_setup line"
}

# Read the largest time step while the ring ran
# A step above 30 ps means the truncation error control did not follow the ring, which at the default chgtol
# took 33 ps median steps at ss and made the period 4% long, where at chgtol 1e-16 and trtol 2 its largest
# step was 14 ps.
proc codes::step {lines} {
    variable step_limit_ps
    foreach line $lines {
        if {[lindex $line 0] ne "code_step"} continue
        if {[llength $line] != 3 || [lindex $line 1] ne "max_ps"} {error "garbled step line: $line"}
        set step [lindex $line 2]
        if {![string is double -strict $step] || $step <= 0} {error "garbled step line: $line"}
        if {$step > $step_limit_ps} {error "ring time step reached $step ps, above $step_limit_ps ps"}
        return $step
    }
    error "no code_step line"
}

# Turn one bit voltage into a level, refusing anything between the rails
proc codes::level {volts vdd} {
    if {![string is double -strict $volts]} {error "bit level is not a number: $volts"}
    if {$volts < 0.2 * $vdd} {return 0}
    if {$volts > 0.8 * $vdd} {return 1}
    error "bit level $volts V lies between the rails"
}

# Decode every sample taken with valid high, as codes in LSB
proc codes::decode {lines vdd} {
    variable bits
    variable fraction_bits
    set decoded {}
    foreach line $lines {
        if {[lindex $line 0] ne "code_sample"} continue
        if {[llength $line] != $bits + 3} {error "garbled sample line: $line"}
        if {![codes::level [lindex $line 2] $vdd]} continue
        set code 0
        for {set i 0} {$i < $bits} {incr i} {
            set code [expr {$code | ([codes::level [lindex $line [expr {$i + 3}]] $vdd] << $i)}]
        }
        lappend decoded [list [lindex $line 1] [expr {double($code) / (1 << $fraction_bits)}]]
    }
    return $decoded
}

# Give each code's error against the ideal code of the interval
proc codes::errors {decoded interval_ps} {
    variable lsb_ps
    set ideal [expr {$interval_ps / $lsb_ps}]
    set result {}
    foreach sample $decoded {
        lappend result [expr {[lindex $sample 1] - $ideal}]
    }
    return $result
}

# Read a run log into lines
proc codes::read_log {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}
