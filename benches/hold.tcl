# Held phase drift bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches hold_search.tcl]

# Read the run's corner files from signoff
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "hold: $name is not set, so there is no corner to simulate"
        exit 1
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set folder $env(SIGNOFF_DIR)

# Read the window deck without its title
set handle [open [file join $root benches hold_window.sp]]
set template [join [lrange [split [read $handle] "\n"] 1 end] "\n"]
close $handle
set runs 0

# Simulate one pair of windows and return the node bits
proc simulate {gap window} {
    global header netlist folder template runs
    incr runs
    set name [file join $folder hold_$runs]
    set handle [open $name.sp w]
    puts $handle "* khogro hold run $runs"
    puts $handle ".include \"$header\""
    puts $handle ".include \"$netlist\""
    puts $handle ".param gap=$gap second_window=$window"
    puts $handle $template
    close $handle
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    set levels [hold::read_levels $text]
    set bits [hold::bits $levels]
    set moved [hold::moved $levels]
    if {$moved ne ""} {
        puts "hold: run $runs, nodes $moved changed in the last nanosecond, read at the end"
        flush stdout
    }
    return $bits
}

# Search the step after a 5 ns and a 25 ns gap
# One phase can read for about three raw steps at the wrap between the two half periods, so the search moves its first
# 16 ps interval up to twice, doubling it, before it halves. The search after the long gap starts from the first step
# and can move five times, out to 62 ps, about 2 LSB. A 1 ps final interval puts each step within 0.5 ps, and a search
# that stops beside an undecided reading within 1 ps, so the drift is within 0.067 LSB.
set lower 1.000e-9
set upper 1.016e-9
if {[catch {hold::drift simulate 5e-9 25e-9 $lower $upper 1e-12 2 5} result]} {
    puts stderr "hold: $result"
    exit 1
}
lassign $result drift short_step long_step

# Report the phase moved by 20 ns more of gap
puts "hold: $runs runs"
puts [format "step_short_ns = %.5f" [expr {$short_step * 1e9}]]
puts [format "step_long_ns = %.5f" [expr {$long_step * 1e9}]]
puts [format "drift_lsb = %.4f" $drift]
