# Convert bench code read tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root benches codes.tcl]
set cases [file join $root tests cases]
puts "test: convert bench code read"

# Decode a log with known codes
set lines [codes::read_log [file join $cases convert_known.log]]
lassign [codes::setup $lines] vdd interval
harness::near setup_supply $vdd 1.2 1e-9
harness::near setup_interval $interval 2000 1e-9
harness::near step_known [codes::step $lines] 3.0 1e-9
set decoded [codes::decode $lines $vdd]
harness::verdict skips_valid_low [expr {[llength $decoded] == 3}] "read [llength $decoded] codes, expected 3"
set errors [codes::errors $decoded $interval]
harness::near code_weights [lindex $decoded 0 1] 66.625 1e-9
harness::near error_above_and_below [lindex $errors 0] -0.041667 1e-5
harness::near error_sign [lindex $errors 1] -1.666667 1e-5
harness::near top_bit [lindex $decoded 2 1] 2048.875 1e-9

# Refuse broken logs
harness::fails mid_rail_bit {
    set broken [codes::read_log [file join $cases convert_mid_rail.log]]
    codes::decode $broken [lindex [codes::setup $broken] 0]
}
harness::fails missing_setup {codes::setup [codes::read_log [file join $cases convert_no_setup.log]]}
harness::fails short_sample_line {
    set broken [codes::read_log [file join $cases convert_short_line.log]]
    codes::decode $broken [lindex [codes::setup $broken] 0]
}
harness::fails missing_log {codes::read_log [file join $cases convert_absent.log]}
harness::near step_under_limit [codes::step [codes::read_log [file join $cases convert_step_12ps.log]]] 12.0 1e-9
harness::fails step_of_blind_control {codes::step [codes::read_log [file join $cases convert_step_40ps.log]]}
harness::fails missing_step {codes::step [codes::read_log [file join $cases convert_no_step.log]]}
harness::fails garbled_step {codes::step [codes::read_log [file join $cases convert_garbled_step.log]]}

# Run the post script on a known log and on a broken one
proc run_post {log} {
    global root env
    set folder [file join [pwd] build tests convert_post]
    file mkdir $folder
    file copy -force $log [file join $folder run.log]
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches convert_codes.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}
lassign [run_post [file join $cases convert_known.log]] status output
set printed [regexp -all -line {^error_lsb = -?[0-9.]+$} $output]
harness::verdict post_prints_errors [expr {$status == 0 && $printed == 3 && [string match "*conversions = 3*" $output]}] "status $status, $printed errors: $output"
lassign [run_post [file join $cases convert_mid_rail.log]] status output
harness::verdict post_fails_on_mid_rail [expr {$status != 0 && [string match "*between the rails*" $output]}] "status $status: $output"
lassign [run_post [file join $cases convert_step_40ps.log]] status output
harness::verdict post_fails_on_coarse_step [expr {$status != 0 && [string match "*time step*" $output]}] "status $status: $output"

harness::finish
