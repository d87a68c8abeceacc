# Convert bench code read

source [file join [file dirname [info script]] codes.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "convert_codes: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    set lines [codes::read_log [file join $env(SIGNOFF_DIR) run.log]]
    lassign [codes::setup $lines] vdd interval
    set step [codes::step $lines]
    set decoded [codes::decode $lines $vdd]
    set errors [codes::errors $decoded $interval]
} message]} {
    puts stderr "convert_codes: $message"
    exit 1
}

# Print the ring time step, each conversion and its error
puts [format "largest time step while the ring ran %.2f ps" $step]
foreach sample $decoded error $errors {
    puts [format "conversion at %s s code %.3f LSB" [lindex $sample 0] [lindex $sample 1]]
    puts [format "error_lsb = %.4f" $error]
}
puts "conversions = [llength $decoded]"
