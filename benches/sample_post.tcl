# sample_post.tcl: SFDR of the sample bench's 128 held top-plate samples (written by benches/sample.sp as
# samples.txt in the run folder, $SIGNOFF_DIR, or the folder given as the first argument).
# Prints sfdr_dbc and sndr_db; exits non-zero, printing no figure, when the file is missing or garbled or the
# fundamental is not on bin 63 (49.21875 MHz of 100 MHz, 128 samples).
set here [file dirname [file normalize [info script]]]
source [file join $here lib spectrum.tcl]
set nsamples 128
set signal_bin 63
if {[llength $argv] > 0} { set dir [lindex $argv 0] } elseif {[info exists env(SIGNOFF_DIR)]} { set dir $env(SIGNOFF_DIR) } else {
    puts stderr "sample_post: no run folder (SIGNOFF_DIR unset and no argument)"; exit 1
}
if {[catch {
    set x [spectrum::read_samples [file join $dir samples.txt] $nsamples]
    set p [spectrum::power $x]
    set fb [spectrum::fundamental_bin $p]
    if {$fb != $signal_bin} { error "fundamental on bin $fb, expected $signal_bin" }
    set sfdr [spectrum::sfdr_db $p $fb]
    set sndr [spectrum::sndr_db $p $fb]
} err]} {
    puts stderr "sample_post: $err"
    exit 1
}
puts [format "sfdr_dbc = %.2f" $sfdr]
puts [format "sndr_db = %.2f" $sndr]
