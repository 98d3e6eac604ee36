# spectrum.tcl: spectrum of a coherent record of N real samples (no window), for the sample and sine benches.
#   spectrum::read_samples FILE ?N?   samples from a file of lines "index value" (lines starting with # are
#                                     comments); indices must run 0, 1, 2 ... in order; an error on a missing
#                                     or empty file, a garbled line, or a count other than N when N is given
#   spectrum::power SAMPLES           one-sided power of bins 0 .. N/2 (a sine of amplitude A on bin k,
#                                     0 < k < N/2, gives A*A/2)
#   spectrum::fundamental_bin P       the largest bin other than DC
#   spectrum::sfdr_db P ?BIN?         fundamental power over the largest other bin except DC, in dB
#   spectrum::sndr_db P ?BIN?         fundamental power over the sum of all other bins except DC, in dB
namespace eval spectrum {}

proc spectrum::read_samples {file {n {}}} {
    if {![file readable $file]} { error "spectrum: no readable sample file $file" }
    set f [open $file r]
    set txt [read $f]
    close $f
    set res {}
    set lineno 0
    foreach line [split $txt \n] {
        incr lineno
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {[llength $t] != 2} { error "spectrum: $file line $lineno is not 'index value': $line" }
        lassign $t idx val
        if {![string is integer -strict $idx] || $idx != [llength $res]} {
            error "spectrum: $file line $lineno has index '$idx', expected [llength $res]"
        }
        if {![string is double -strict $val] || [string match -nocase *nan* $val] || [string match -nocase *inf* $val]} {
            error "spectrum: $file line $lineno has no finite number: $line"
        }
        lappend res [expr {double($val)}]
    }
    if {[llength $res] == 0} { error "spectrum: $file holds no samples" }
    if {$n ne "" && [llength $res] != $n} { error "spectrum: $file holds [llength $res] samples, expected $n" }
    return $res
}

proc spectrum::power {samples} {
    set n [llength $samples]
    if {$n < 4 || $n % 2} { error "spectrum: need an even number of samples (at least 4), got $n" }
    set pi [expr {acos(-1.0)}]
    set p {}
    for {set k 0} {$k <= $n/2} {incr k} {
        set re 0.0; set im 0.0; set i 0
        foreach x $samples {
            set ph [expr {2.0*$pi*(($k*$i) % $n)/$n}]
            set re [expr {$re + $x*cos($ph)}]
            set im [expr {$im - $x*sin($ph)}]
            incr i
        }
        set m2 [expr {($re*$re + $im*$im)/(double($n)*$n)}]
        if {$k > 0 && $k < $n/2} { set m2 [expr {2.0*$m2}] }
        lappend p $m2
    }
    return $p
}

proc spectrum::fundamental_bin {p} {
    set best 1
    for {set k 2} {$k < [llength $p]} {incr k} {
        if {[lindex $p $k] > [lindex $p $best]} { set best $k }
    }
    return $best
}

proc spectrum::Check {p bin} {
    if {[llength $p] < 3} { error "spectrum: too few bins" }
    if {$bin eq ""} { set bin [fundamental_bin $p] }
    if {$bin < 1 || $bin >= [llength $p]} { error "spectrum: fundamental bin $bin out of range" }
    # a fundamental below 1e-12 of the record's power (rounding of a flat record) is no signal
    set total 0.0
    foreach v $p { set total [expr {$total + $v}] }
    if {[lindex $p $bin] <= 1e-12*$total || [lindex $p $bin] <= 0.0} { error "spectrum: no power in the fundamental bin $bin" }
    return $bin
}

proc spectrum::sfdr_db {p {bin {}}} {
    set bin [Check $p $bin]
    set spur 0.0
    for {set k 1} {$k < [llength $p]} {incr k} {
        if {$k != $bin && [lindex $p $k] > $spur} { set spur [lindex $p $k] }
    }
    if {$spur <= 0.0} { error "spectrum: no power outside the fundamental, SFDR unbounded" }
    return [expr {10.0*log10([lindex $p $bin]/$spur)}]
}

proc spectrum::sndr_db {p {bin {}}} {
    set bin [Check $p $bin]
    set rest 0.0
    for {set k 1} {$k < [llength $p]} {incr k} {
        if {$k != $bin} { set rest [expr {$rest + [lindex $p $k]}] }
    }
    if {$rest <= 0.0} { error "spectrum: no power outside the fundamental, SNDR unbounded" }
    return [expr {10.0*log10([lindex $p $bin]/$rest)}]
}
