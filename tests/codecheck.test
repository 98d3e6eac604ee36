# Tests of benches/lib/codecheck.tcl: known answers, both orders where a worst is picked, bad input fails.
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib codecheck.tcl]

set lsb 0.01875

# Writes a synthetic lane record: sample k falls at (k + 1) * 10 ns, the clock is high before the first
# sample and for the 3 ns before each later one;
# the input vd_k is held from the middle of conversion k-1; code_k sits on d5..d0 from the rising edge after
# sample k until the next rising edge. Rows every 0.1 ns.
proc write_record {path vds codes} {
    set T 10e-9
    set n [llength $vds]
    set f [open $path w]
    puts $f "time v(clk) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)"
    set end [expr {($n + 1.5) * $T}]
    for {set i 0} {$i * 1e-10 <= $end} {incr i} {
        set t [expr {$i * 1e-10}]
        set ph [expr {($i % 100) / 100.0}]
        # clock: low (convert) for 7 ns after each sample, high (track) for 3 ns before it
        set clk [expr {$ph >= 0.7 || $i < 100 ? 1.8 : 0.0}]
        set k [expr {$i / 100 - 1}]
        # input of sample k+1 from the middle of conversion k (phase 0.35), else sample k's
        set kin [expr {$ph >= 0.35 ? $k + 1 : $k}]
        if {$kin < 0} { set kin 0 }; if {$kin >= $n} { set kin [expr {$n - 1}] }
        set vd [lindex $vds $kin]
        # code of sample k from its next rising edge (phase 0.7 of period k)
        set kc [expr {$ph >= 0.7 ? $k : $k - 1}]
        set code [expr {$kc < 0 ? 0 : [lindex $codes [expr {min($kc, $n - 1)}]]}]
        set row [format "%.4e %.3f %.6f %.6f" $t $clk [expr {0.6 + $vd / 2}] [expr {0.6 - $vd / 2}]]
        foreach b {5 4 3 2 1 0} { append row " " [expr {($code >> $b) & 1 ? 1.8 : 0.0}] }
        puts $f $row
    }
    close $f
}
proc stair_vds {} {
    set res {}
    for {set c 0} {$c < 64} {incr c} { lappend res [expr {($c - 31.5) * $::lsb}] [expr {($c - 31.5) * $::lsb}] }
    return $res
}
proc stair_codes {} {
    set res {}
    for {set c 0} {$c < 64} {incr c} { lappend res $c $c }
    return $res
}
set tmp [makeDirectory codecheck_tmp]

test ideal-1 {half an LSB above zero is code 32, below is 31 (catches a swapped sign)} {
    list [codecheck::ideal_code [expr {0.5*$lsb}] $lsb] [codecheck::ideal_code [expr {-0.5*$lsb}] $lsb]
} {32 31}
test ideal-2 {ends: 31.5 LSB is code 63, -31.5 LSB code 0, beyond is clipped} {
    list [codecheck::ideal_code [expr {31.5*$lsb}] $lsb] [codecheck::ideal_code [expr {-31.5*$lsb}] $lsb] \
         [codecheck::ideal_code 1.0 $lsb] [codecheck::ideal_code -1.0 $lsb]
} {63 0 63 0}
test ideal-3 {a factor of two in the LSB moves the code} {
    list [codecheck::ideal_code [expr {10.5*$lsb}] $lsb] [codecheck::ideal_code [expr {10.5*$lsb}] [expr {2*$lsb}]]
} {42 37}
test crossings-1 {a rising ramp crosses half way at the interpolated time; fall finds none} {
    set t {0 1 2 3}; set v {0 0 1.8 1.8}
    list [codecheck::crossings $t $v 0.9 rise] [codecheck::crossings $t $v 0.9 fall]
} {1.5 {}}
test crossings-2 {a falling edge is found as fall only} {
    set t {0 1 2}; set v {1.8 1.8 0}
    list [codecheck::crossings $t $v 0.45 rise] [codecheck::crossings $t $v 0.45 fall]
} {{} 1.75}
test value-1 {interpolation inside the record} {
    codecheck::value_at {0 1 2} {0 1 3} 1.5
} 2.0
test value-2 {a time outside the record is an error} -body {
    codecheck::value_at {0 1 2} {0 1 3} 2.5
} -returnCodes error -match glob -result {*outside*}
test read-1 {a missing file is an error} -body {
    codecheck::read_table [file join $tmp nothing.txt]
} -returnCodes error -match glob -result {*no data file*}
test read-2 {a garbled field is an error} -body {
    set p [file join $tmp garbled.txt]
    set f [open $p w]; puts $f "time v(clk)\n0 0\n1e-9 1.8\n2e-9 x1.8"; close $f
    codecheck::read_table $p
} -returnCodes error -match glob -result {*not a number*}
test read-3 {a short row is an error} -body {
    set p [file join $tmp short.txt]
    set f [open $p w]; puts $f "time v(clk)\n0 0\n1e-9\n2e-9 1.8"; close $f
    codecheck::read_table $p
} -returnCodes error -match glob -result {*fields*}
test read-4 {a missing column is an error} -body {
    set p [file join $tmp cols.txt]
    set f [open $p w]; puts $f "time v(clk)\n0 0\n1e-9 1.8\n2e-9 1.8"; close $f
    codecheck::column [codecheck::read_table $p] d5
} -returnCodes error -match glob -result {*no column d5*}

set good [file join $tmp good.txt]
write_record $good [stair_vds] [stair_codes]
test stair-1 {a perfect staircase: no missing code, no error} {
    set fig [codecheck::staircase [codecheck::conversions [codecheck::read_table $good]] 128 $lsb]
    list [dict get $fig missing_codes] [dict get $fig max_error_lsb]
} {0 0}
test stair-2 {codes are read after the next rising edge: each conversion pairs with its own code} {
    set convs [codecheck::conversions [codecheck::read_table $good]]
    set bad 0
    foreach c $convs { lassign $c ts vd code; if {$code != [codecheck::ideal_code $vd $lsb]} { incr bad } }
    list [llength $convs] $bad
} {128 0}
test stair-3 {one code read 2 too high, then one 1 too low: worst is 2, and code 40 is missing} {
    set codes [stair_codes]
    lset codes 80 42; lset codes 81 42; lset codes 100 49
    set p [file join $tmp err1.txt]; write_record $p [stair_vds] $codes
    set fig [codecheck::staircase [codecheck::conversions [codecheck::read_table $p]] 128 $lsb]
    list [dict get $fig missing_codes] [dict get $fig max_error_lsb]
} {1 2}
test stair-4 {the same errors in the other order: worst is still 2} {
    set codes [stair_codes]
    lset codes 20 9; lset codes 100 52; lset codes 101 52
    set p [file join $tmp err2.txt]; write_record $p [stair_vds] $codes
    set fig [codecheck::staircase [codecheck::conversions [codecheck::read_table $p]] 128 $lsb]
    list [dict get $fig missing_codes] [dict get $fig max_error_lsb]
} {1 2}
test stair-5 {too few conversions is an error} -body {
    set p [file join $tmp few.txt]
    write_record $p [lrange [stair_vds] 0 9] [lrange [stair_codes] 0 9]
    codecheck::staircase [codecheck::conversions [codecheck::read_table $p]] 128 $lsb
} -returnCodes error -match glob -result {*conversions recorded*}
test clock-1 {a record whose clock does not toggle is an error} -body {
    set p [file join $tmp flat.txt]
    set f [open $p w]; puts $f "time v(clk) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)"
    puts $f "0 0 0.6 0.6 0 0 0 0 0 0\n1e-9 0 0.6 0.6 0 0 0 0 0 0\n2e-9 0 0.6 0.6 0 0 0 0 0 0"; close $f
    codecheck::conversions [codecheck::read_table $p]
} -returnCodes error -match glob -result {*does not toggle*}

removeDirectory codecheck_tmp
test codecheck-edges-1 {edges of a known pulse: one rise at 1.5 ns, one fall at 3.5 ns, threshold 0.9 V} -body {
    set t {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set v {0 0 1.8 1.8 0 0}
    lassign [codecheck::edges $t $v "no swing"] falls rises mid
    list [format %.2f [expr {[lindex $falls 0] * 1e9}]] [format %.2f [expr {[lindex $rises 0] * 1e9}]] $mid
} -result {3.50 1.50 0.9}
test codecheck-edges-2 {a signal that swings 0.3 V is an error with its reason, never an edge} -body {
    codecheck::edges {0 1e-9 2e-9} {0.1 0.4 0.1} "the clock does not toggle"
} -returnCodes error -match glob -result {*the clock does not toggle*}

cleanupTests
