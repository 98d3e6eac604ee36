# wakeup_post.tcl: the wakeup bench's figure from the waveforms that benches/wakeup.sp wrote.
source [file join [file dirname [info script]] lib codecheck.tcl]
if {![info exists env(SIGNOFF_DIR)]} { puts stderr "wakeup_post: SIGNOFF_DIR is not set"; exit 1 }
set wells {}
foreach side {wl wr} { foreach k {5 4 3 2 1 0} { lappend wells "xl.$side$k" } }
if {[catch {
    set cols [codecheck::read_table [file join $env(SIGNOFF_DIR) wakeup.txt]]
    set fig [codecheck::wakeup $cols $wells tap14 tap15]
} err]} { puts stderr "wakeup_post: $err"; exit 1 }
puts [format "t_codes_ns = %.2f" [dict get $fig t_codes_ns]]
puts [format "t_wells_ns = %.2f" [dict get $fig t_wells_ns]]
puts "settled_code = [dict get $fig settled_code]"
puts [format "t_first_ns = %.2f" [dict get $fig t_first_ns]]
