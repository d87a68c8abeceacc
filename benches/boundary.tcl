# Boundary bench merge and error count

namespace eval boundary {
    variable steps 30
    variable span [expr {256 * 30}]
}

# Read the readings that the deck wrote
proc boundary::read_readings {path} {
    if {![file exists $path]} { error "no readings file $path" }
    set handle [open $path]
    set lines {}
    foreach line [split [string trim [read $handle]] "\n"] {
        if {![string match "#*" $line]} { lappend lines [string trim $line] }
    }
    close $handle
    if {[lindex $lines 0] ne "boundary readings 1"} { error "$path: no readings header" }
    if {[lindex $lines end] ne "end"} { error "$path: readings end early" }
    set period {}
    set readings {}
    foreach line [lrange $lines 1 end-1] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            period_ps {
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
                    error "$path: bad period line: $line"
                }
                set period [lindex $fields 1]
            }
            missing { error "$path: no done edge for segment [lindex $fields 1] window [lindex $fields 2]" }
            reference - window {
                if {[llength $fields] != 29} { error "$path: bad reading line: $line" }
                lassign $fields kind segment index time steps
                foreach value [list $segment $index] {
                    if {![string is integer -strict $value]} { error "$path: bad reading line: $line" }
                }
                foreach value [list $time $steps] {
                    if {![string is double -strict $value]} { error "$path: bad reading line: $line" }
                }
                set bits [lrange $fields 5 end]
                foreach bit $bits {
                    if {$bit ne "0" && $bit ne "1"} { error "$path: bad bit in line: $line" }
                }
                set ph 0
                foreach bit [lrange $bits 0 14] { set ph [expr {$ph * 2 + $bit}] }
                set cnt 0
                foreach bit [lrange $bits 15 22] { set cnt [expr {$cnt * 2 + $bit}] }
                lappend readings [dict create kind $kind segment $segment index $index \
                    steps $steps ph $ph cnt $cnt sb [lindex $bits 23]]
            }
            default { error "$path: unknown line: $line" }
        }
    }
    if {$period eq ""} { error "$path: no period line" }
    if {[llength $readings] < 3} { error "$path: too few readings" }
    return [dict create period_ps $period readings $readings]
}

# Merge every reading with the logic's own rule in Icarus
# Give lag to override the rule's LAG, or leave it empty for the value in the logic.
proc boundary::merge {readings workdir root {lag {}}} {
    set handle [open [file join $workdir merge_in.txt] w]
    foreach reading $readings {
        puts $handle [format "%04x %02x %x" [dict get $reading ph] [dict get $reading cnt] [dict get $reading sb]]
    }
    close $handle
    set options {}
    if {$lag ne ""} { lappend options -Pboundary_merge.LAG=$lag }
    exec iverilog -g2012 -o [file join $workdir merge.vvp] {*}$options \
        [file join $root rtl khogro_reading.sv] [file join $root benches boundary_merge.sv] 2>@1
    set here [pwd]
    cd $workdir
    set status [catch {exec vvp -n merge.vvp} message]
    cd $here
    if {$status} { error "merge: vvp failed: $message" }
    set handle [open [file join $workdir merge_out.txt]]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {![regexp {^lag (\d+)$} [lindex $lines 0] -> rule_lag]} { error "merge: no lag in the output" }
    if {[lindex $lines end] ne "merged [llength $readings]"} { error "merge: [lindex $lines end] of [llength $readings] readings" }
    set merged {}
    foreach line [lrange $lines 1 end-1] {
        if {![regexp {^(\d+) (\d+)$} $line -> phase value]} { error "merge: bad line: $line" }
        lappend merged [list $phase $value]
    }
    return [list $rule_lag $merged]
}

# Wrap a step difference into half a span each side of zero
proc boundary::centre {value span} {
    set value [expr {fmod($value, $span)}]
    if {$value >= $span / 2.0} { set value [expr {$value - $span}] }
    if {$value < -$span / 2.0} { set value [expr {$value + $span}] }
    return $value
}

proc boundary::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# Count conversions off by a period and find the phase where the count changes
# A count lost or gained shows as one conversion a period off, a bad reading as two opposite ones.
proc boundary::analyze {readings merged lag} {
    variable steps
    variable span

    # Take conversions within each segment, a reference first
    set conversions {}
    for {set i 1} {$i < [llength $readings]} {incr i} {
        set reading [lindex $readings $i]
        set before [lindex $readings [expr {$i - 1}]]
        if {[dict get $reading kind] ne "window"} continue
        if {[dict get $reading segment] != [dict get $before segment]} {
            error "segment [dict get $reading segment] starts without a reference"
        }
        set value [expr {[lindex $merged $i 1] - [lindex $merged [expr {$i - 1}] 1]}]
        set deviation [centre [expr {$value - [dict get $reading steps]}] $span]
        set raw [expr {30 * ([dict get $reading cnt] - [dict get $before cnt]) + [lindex $merged $i 0] - [lindex $merged [expr {$i - 1}] 0]}]
        set raw_deviation [centre [expr {$raw - [dict get $reading steps]}] $span]
        lappend conversions [dict create index $i deviation $deviation raw $raw_deviation \
            segment [dict get $reading segment] window [expr {[dict get $before kind] eq "window"}] \
            phase [lindex $merged $i 0]]
    }
    if {[llength $conversions] < 2} { error "too few conversions" }

    # Take the window offset as the median deviation
    set deviations {}
    foreach conversion $conversions { lappend deviations [dict get $conversion deviation] }
    set offset [median $deviations]

    # Classify each conversion by its error in whole periods
    set periods {}
    set worst 0.0
    foreach conversion $conversions {
        set error [expr {[dict get $conversion deviation] - $offset}]
        set whole [expr {int(round($error / $steps))}]
        set residual [expr {abs($error - $steps * $whole)}]
        if {$residual > $worst} { set worst $residual }
        lappend periods $whole
    }
    # Pair each period error with the next one in its segment when that one is opposite
    # The readings between a pair are off, and an unpaired error is a count lost or gained.
    set reading_errors 0
    set lost 0
    set gained 0
    for {set k 0} {$k < [llength $periods]} {incr k} {
        set whole [lindex $periods $k]
        if {$whole == 0} continue
        set segment [dict get [lindex $conversions $k] segment]
        set next [expr {$k + 1}]
        while {$next < [llength $periods] && [lindex $periods $next] == 0
                && [dict get [lindex $conversions $next] segment] == $segment} {
            incr next
        }
        if {$next < [llength $periods]
                && [dict get [lindex $conversions $next] segment] == $segment
                && [lindex $periods $next] == -$whole} {
            incr reading_errors [expr {$next - $k}]
            set k $next
        } elseif {$whole < 0} {
            incr lost [expr {-$whole}]
        } else {
            incr gained $whole
        }
    }

    # Find L where the raw count steps up between two frozen windows
    # A window of whole periods and a fraction counts once more when its end passes L. Count and
    # reading errors add false steps, so the rise of sb, which the Schmitt trigger gives at L, picks among them.
    set candidates {}
    foreach conversion $conversions {
        if {![dict get $conversion window]} continue
        set jump [expr {int(round(([dict get $conversion raw] - $offset) / $steps))}]
        if {$jump == 1} { lappend candidates [dict get $conversion phase] }
    }
    array set high {}
    array set seen {}
    for {set i 0} {$i < [llength $readings]} {incr i} {
        set reading [lindex $readings $i]
        if {[dict get $reading kind] ne "window"} continue
        set phase [lindex $merged $i 0]
        if {![info exists seen($phase)]} { set seen($phase) 0; set high($phase) 0 }
        incr seen($phase)
        incr high($phase) [dict get $reading sb]
    }
    set phases [lsort -integer [array names seen]]
    set rises {}
    for {set n 0} {$n < [llength $phases]} {incr n} {
        set phase [lindex $phases $n]
        set previous [lindex $phases [expr {($n + [llength $phases] - 1) % [llength $phases]}]]
        if {2 * $high($phase) > $seen($phase) && 2 * $high($previous) <= $seen($previous)} {
            lappend rises $phase
        }
    }
    set source count
    set candidates [lsort -unique -integer $candidates]
    if {[llength $candidates] == 0} {
        if {[llength $rises] != 1} { error "no phase where the count changes, sb rises at {$rises}" }
        set found [lindex $rises 0]
        set source schmitt
    } elseif {[llength $candidates] == 1} {
        set found [lindex $candidates 0]
    } else {
        if {[llength $rises] != 1} { error "the count changes at phases {$candidates}, sb rises at {$rises}" }
        set found {}
        set nearest 30
        foreach phase $candidates {
            set distance [expr {abs(int([centre [expr {$phase - [lindex $rises 0]}] $steps]))}]
            if {$distance < $nearest} { set nearest $distance; set found $phase }
        }
    }

    return [dict create conversions [llength $conversions] offset $offset \
        phases_visited [llength [array names seen]] \
        reading_errors $reading_errors count_lost $lost count_gained $gained \
        count_errors [expr {$lost + $gained}] worst_residual_steps $worst \
        lag_steps $found lag_source $source \
        lag_offset [expr {int([centre [expr {$found - $lag}] $steps])}]]
}

# Run the merge and the count on the deck's readings
proc boundary::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    set workdir $::env(SIGNOFF_DIR)
    set root [pwd]
    puts "boundary: reading [file join $workdir boundary.txt]"
    set data [read_readings [file join $workdir boundary.txt]]
    set readings [dict get $data readings]
    puts "boundary: merging [llength $readings] readings with rtl/khogro_reading.sv in Icarus"
    lassign [merge $readings $workdir $root] lag merged
    set result [analyze $readings $merged $lag]
    puts "boundary: LAG $lag, window offset [format %.2f [dict get $result offset]] raw steps, L found from the [dict get $result lag_source]"
    puts "conversions = [dict get $result conversions]"
    puts "phases_visited = [dict get $result phases_visited]"
    puts "reading_errors = [dict get $result reading_errors]"
    puts "count_lost = [dict get $result count_lost]"
    puts "count_gained = [dict get $result count_gained]"
    puts "count_errors = [dict get $result count_errors]"
    puts "worst_residual_steps = [format %.2f [dict get $result worst_residual_steps]]"
    puts "lag_steps = [dict get $result lag_steps]"
    puts "lag_offset = [dict get $result lag_offset]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {boundary::main} message]} {
        puts stderr "boundary: $message"
        exit 1
    }
}
