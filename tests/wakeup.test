# Tests of codecheck::wakeup (benches/lib/codecheck.tcl): the later of code settling and well settling wins,
# in both orders; a code 1 LSB off counts as settled; a record without a pd edge fails.
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib codecheck.tcl]

# A record in memory, rows every 0.1 ns over 40 periods of 10 ns: the clock is high for 3 ns before each
# sample (sample k falls at (k + 1) * 10 ns); pd falls at 35 ns; the code of sample k is ready at its
# rising edge (k + 1.7) * 10 ns: settled + bad_offset for samples before bad_until, settled after.
# One well moves linearly from 1.8 V to 1.7 V between 35 ns and well_end_ns; tap14 - tap15 = 8 mV (half a
# step 4 mV), so the well comes within half a step at 35 + (well_end_ns - 35) * 0.96 ns, and is judged at
# the sampling instants (every 10 ns from 40 ns).
proc record {bad_until bad_offset well_end_ns} {
    set settled 40
    foreach name {time clk pd vinp vinn d5 d4 d3 d2 d1 d0 w tap14 tap15} { dict set c $name {} }
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-10}]
        set ph [expr {($i % 100) / 100.0}]
        set k [expr {$i / 100 - 1}]
        dict lappend c time $t
        dict lappend c clk [expr {$ph >= 0.7 || $i < 100 ? 1.8 : 0.0}]
        dict lappend c pd [expr {$i < 350 ? 1.8 : 0.0}]
        dict lappend c vinp 0.68
        dict lappend c vinn 0.52
        set kc [expr {$ph >= 0.7 ? $k : $k - 1}]
        set code [expr {$kc < $bad_until ? $settled + $bad_offset : $settled}]
        foreach b {5 4 3 2 1 0} { dict lappend c d$b [expr {($code >> $b) & 1 ? 1.8 : 0.0}] }
        set tn [expr {$t * 1e9}]
        set w [expr {$tn <= 35 ? 1.8 : ($tn >= $well_end_ns ? 1.7 : 1.8 - 0.1 * ($tn - 35) / ($well_end_ns - 35))}]
        dict lappend c w $w
        dict lappend c tap14 1.708
        dict lappend c tap15 1.700
    }
    return $c
}
# pd falls at 34.95 ns (between rows). Sample k = 9 is the first good one: ready at 107 ns, 72 ns after pd;
# the first sample after pd (k = 3, at 40 ns) is ready at 47 ns, 12 ns after pd. Figures are rounded to 1 ns.
test wakeup-1 {codes settle after the well: t_first is the codes' time} {
    set f [codecheck::wakeup [record 9 3 55] {w} tap14 tap15]
    list [format %.0f [dict get $f t_first_ns]] [format %.0f [dict get $f t_codes_ns]] [dict get $f settled_code]
} {72 72 40}
test wakeup-2 {the well settles after the codes: t_first is the well's time (first good instant, 230 ns)} {
    set f [codecheck::wakeup [record 4 3 235] {w} tap14 tap15]
    list [format %.0f [dict get $f t_first_ns]] [format %.0f [dict get $f t_codes_ns]]
} {195 22}
test wakeup-2b {a short kick between sampling instants is not taken for settling} {
    set c [record 4 3 55]
    set w [dict get $c w]
    # a 20 mV dip from 300.0 to 301.5 ns, between the instants at 300 ns and 310 ns... off the instants
    for {set i 3005} {$i <= 3015} {incr i} { lset w $i 1.68 }
    dict set c w $w
    set f [codecheck::wakeup $c {w} tap14 tap15]
    format %.0f [dict get $f t_wells_ns]
} 25
test wakeup-2c {a well still moving at the end of the record is an error} -body {
    codecheck::wakeup [record 4 3 500] {w} tap14 tap15
} -returnCodes error -match glob -result {*not settled*}
test wakeup-3 {a code 1 LSB from the settled one counts as settled: the first code after pd is the first good one} {
    set f [codecheck::wakeup [record 20 1 36] {w} tap14 tap15]
    format %.0f [dict get $f t_codes_ns]
} 12
test wakeup-4 {a code 1 LSB below, not 2 above: the sign does not matter, 2 LSB does} {
    set a [codecheck::wakeup [record 9 -1 36] {w} tap14 tap15]
    set b [codecheck::wakeup [record 9 -2 36] {w} tap14 tap15]
    list [format %.0f [dict get $a t_codes_ns]] [format %.0f [dict get $b t_codes_ns]]
} {12 72}
test wakeup-5 {a record in which pd never falls is an error} -body {
    set c [record 9 3 55]
    dict set c pd [lrepeat [llength [dict get $c time]] 1.8]
    codecheck::wakeup $c {w} tap14 tap15
} -returnCodes error -match glob -result {*pd does not fall*}
test wakeup-6 {a missing well column is an error} -body {
    codecheck::wakeup [record 9 3 55] {w xl.wl5} tap14 tap15
} -returnCodes error -match glob -result {*no column*}
# Two records of 400 ns joined into one (the second shifted by 400.1 ns): pd falls at 34.95 ns, rises at
# 400.1 ns and falls again at 435.05 ns, both releases in a conversion phase.
proc joined {a b} {
    set c {}
    dict for {name vals} $a {
        set bv [dict get $b $name]
        if {$name eq "time"} { set bv [lmap x $bv {expr {$x + 400.1e-9}}] }
        dict set c $name [concat $vals $bv]
    }
    return $c
}
test wakeup-7 {two releases: each is judged in its own window, the slower second one read as 195 ns} {
    set r [codecheck::wakeups [joined [record 9 3 55] [record 4 3 235]] {w} tap14 tap15]
    lmap f $r { format %.0f [dict get $f t_first_ns] }
} {72 195}
test wakeup-8 {two releases, the slower one first: the order is kept, nothing is mixed across windows} {
    set r [codecheck::wakeups [joined [record 4 3 235] [record 9 3 55]] {w} tap14 tap15]
    lmap f $r { format %.0f [dict get $f t_first_ns] }
} {195 72}
test wakeup-9 {the phase of a release: pd falling while clk is low is a conversion, while high a track} {
    set c [record 9 3 55]
    set a [lindex [codecheck::wakeups $c {w} tap14 tap15] 0]
    set pd [dict get $c pd]
    for {set i 350} {$i < 380} {incr i} { lset pd $i 1.8 }
    dict set c pd $pd
    set b [lindex [codecheck::wakeups $c {w} tap14 tap15] 0]
    list [dict get $a phase] [dict get $b phase] [format %.0f [dict get $b t_release_ns]]
} {conversion track 38}
test wakeup-10 {a record in which pd never falls is an error for the two-release reading too} -body {
    set c [record 9 3 55]
    dict set c pd [lrepeat [llength [dict get $c time]] 0.0]
    codecheck::wakeups $c {w} tap14 tap15
} -returnCodes error -match glob -result {*pd does not fall*}

cleanupTests
