# Restart bench count read tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches restart_count.tcl]
set cases [file join $root tests cases]
puts "test: restart bench count read"

# Read one case log into counts, rises and errors
proc judge {name} {
    global cases
    set lines [codes::read_log [file join $cases $name]]
    set vdd [restart::supply $lines]
    set counts [restart::counts $lines $vdd]
    set rises [restart::rises $lines]
    return [list $counts $rises [restart::errors $counts $rises]]
}

# Decode a run with no count lost
lassign [judge restart_known.log] counts rises errors
harness::verdict counts_bit_zero_first [expr {$counts eq {255 28 57}}] "read $counts, expected 255 28 57"
harness::verdict rises_by_window [expr {$rises eq {29 29}}] "read $rises, expected 29 29"
harness::verdict advance_wraps [expr {[restart::advances $counts] eq {29 29}}] "advances [restart::advances $counts]"
harness::near known_no_errors $errors 0 0

# Count lost and gained edges in either window
harness::near lost_in_first_window [lindex [judge restart_lost_first.log] 2] 2 0
harness::near lost_in_second_window [lindex [judge restart_lost_second.log] 2] 2 0
harness::near gained_then_lost [lindex [judge restart_gained.log] 2] 2 0
harness::near start_away_from_full [lindex [judge restart_start_off.log] 2] 1 0

# Refuse broken logs
harness::fails mid_rail_bit {judge restart_mid_rail.log}
harness::fails missing_reading {judge restart_missing_reading.log}
harness::fails garbled_rises {judge restart_garbled_rises.log}
harness::fails missing_setup {judge restart_no_setup.log}
harness::fails missing_log {judge restart_absent.log}

# Run the post script on a known log and on a broken one
proc run_post {log} {
    global root env
    set folder [file join [pwd] build tests restart_post]
    file mkdir $folder
    file copy -force $log [file join $folder run.log]
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches restart_count.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}
lassign [run_post [file join $cases restart_lost_first.log]] status output
harness::verdict post_prints_errors [expr {$status == 0 && [regexp -line {^count_errors = 2$} $output]}] "status $status: $output"
lassign [run_post [file join $cases restart_mid_rail.log]] status output
harness::verdict post_fails_on_mid_rail [expr {$status != 0 && [string match "*between the rails*" $output]}] "status $status: $output"

harness::finish
