# wakeup_post.tcl: the wakeup bench's figure from the waveforms that benches/wakeup.sp wrote.
source [file join [file dirname [info script]] lib codecheck.tcl]
if {![info exists env(SIGNOFF_DIR)]} { puts stderr "wakeup_post: SIGNOFF_DIR is not set"; exit 1 }
set wells {}
foreach side {wl wr} { foreach k {5 4 3 2 1 0} { lappend wells "xl.$side$k" } }
if {[catch {
    set cols [codecheck::read_table [file join $env(SIGNOFF_DIR) wakeup.txt]]
    set figs [codecheck::wakeups $cols $wells tap14 tap15]
} err]} { puts stderr "wakeup_post: $err"; exit 1 }
# the bench releases pd twice, first in a conversion phase, then in a track phase: anything else is an error
set phases [lmap f $figs { dict get $f phase }]
if {$phases ne {conversion track}} { puts stderr "wakeup_post: releases in phases '$phases', expected 'conversion track'"; exit 1 }
set worst 0
foreach f $figs {
    set p [expr {[dict get $f phase] eq "track" ? "track" : "conv"}]
    puts [format "t_codes_${p}_ns = %.2f" [dict get $f t_codes_ns]]
    puts [format "t_wells_${p}_ns = %.2f" [dict get $f t_wells_ns]]
    puts "settled_code_$p = [dict get $f settled_code]"
    puts [format "t_first_${p}_ns = %.2f" [dict get $f t_first_ns]]
    set worst [expr {max($worst, [dict get $f t_first_ns])}]
}
puts [format "t_first_ns = %.2f" $worst]
