# sine_post.tcl: the sine bench's SNDR from the lane's codes (benches/sine.sp writes sine.txt in the run
# folder). The last 128 conversions form a coherent record (63 cycles in 128 samples); their codes, less
# the mid-scale 31.5, go through spectrum::power with no window. Prints sndr_db, sfdr_db and enob; exits
# non-zero, printing no figure, when the record is missing or garbled or the fundamental is off bin 63.
set here [file dirname [file normalize [info script]]]
source [file join $here lib codecheck.tcl]
source [file join $here lib spectrum.tcl]
set n 128
set signal_bin 63
if {![info exists env(SIGNOFF_DIR)]} { puts stderr "sine_post: SIGNOFF_DIR is not set"; exit 1 }
if {[catch {
    set convs [codecheck::conversions [codecheck::read_table [file join $env(SIGNOFF_DIR) sine.txt]]]
    if {[llength $convs] < $n} { error "[llength $convs] conversions recorded, $n needed" }
    set x {}
    foreach c [lrange $convs end-[expr {$n - 1}] end] { lappend x [expr {[lindex $c 2] - 31.5}] }
    set p [spectrum::power $x]
    set fb [spectrum::fundamental_bin $p]
    if {$fb != $signal_bin} { error "fundamental on bin $fb, expected $signal_bin" }
    set sndr [spectrum::sndr_db $p $fb]
    set sfdr [spectrum::sfdr_db $p $fb]
} err]} { puts stderr "sine_post: $err"; exit 1 }
set f [open [file join $env(SIGNOFF_DIR) sine_codes.txt] w]
foreach c [lrange $convs end-[expr {$n - 1}] end] { puts $f [format "%.4e %+.5f %2d" {*}[lrange $c 0 2]] }
close $f
puts [format "sfdr_db = %.2f" $sfdr]
puts [format "enob = %.2f" [expr {($sndr - 1.76) / 6.02}]]
puts [format "sndr_db = %.2f" $sndr]
