# convert_post.tcl: the convert bench's figures from the waveforms that benches/convert.sp wrote.
# Judges the last 128 conversions (64 codes, two samples a code): missing_codes and max_error_lsb.
source [file join [file dirname [info script]] lib codecheck.tcl]
set lsb 0.01875
set n 128
if {![info exists env(SIGNOFF_DIR)]} { puts stderr "convert_post: SIGNOFF_DIR is not set"; exit 1 }
if {[catch {
    set cols [codecheck::read_table [file join $env(SIGNOFF_DIR) convert.txt]]
    set convs [codecheck::conversions $cols]
    set fig [codecheck::staircase $convs $n $lsb]
} err]} { puts stderr "convert_post: $err"; exit 1 }
set f [open [file join $env(SIGNOFF_DIR) convert_codes.txt] w]
foreach c [lrange $convs end-[expr {$n-1}] end] {
    lassign $c ts vd code
    puts $f [format "%.4e %+.5f %2d %2d" $ts $vd [codecheck::ideal_code $vd $lsb] $code]
}
close $f
puts "missing_codes = [dict get $fig missing_codes]"
puts "max_error_lsb = [dict get $fig max_error_lsb]"
