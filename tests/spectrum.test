# Tests of benches/lib/spectrum.tcl: known SFDR and SNDR, the worst spur picked in either order and on either
# side of the fundamental, and missing or garbled inputs that must raise errors.
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib spectrum.tcl]
set casedir [file join [file dirname [file normalize [info script]]] cases]

# tone list: {bin amplitude phase} ...; N samples plus a DC offset
proc tones {n dc args} {
    set pi [expr {acos(-1.0)}]
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        set v $dc
        foreach {b a ph} $args { set v [expr {$v + $a*sin(2.0*$pi*$b*$i/$n + $ph)}] }
        lappend x $v
    }
    return $x
}
proc dbc {db} { expr {pow(10.0, -$db/20.0)} }

test spectrum-power-1 {a sine of amplitude A on one bin has power A*A/2} -body {
    set p [spectrum::power [tones 128 0.0 63 0.4 0.3]]
    format %.6f [lindex $p 63]
} -result 0.080000

test spectrum-sfdr-3rd {bin 63 with its 3rd harmonic (folded to bin 61) at -50 dBc gives SFDR 50 dB} -body {
    set p [spectrum::power [tones 128 0.02 63 0.267 0.1 61 [expr {0.267*[dbc 50]}] 1.0]]
    set s [spectrum::sfdr_db $p]
    expr {abs($s - 50.0) < 0.1}
} -result 1

test spectrum-sfdr-2nd {bin 5 with a 2nd harmonic on bin 10 at -50 dBc gives SFDR 50 dB, not 25 or 100} -body {
    set p [spectrum::power [tones 128 0.0 5 1.0 0.0 10 [dbc 50] 0.7]]
    format %.2f [spectrum::sfdr_db $p]
} -result 50.00

test spectrum-fund {the fundamental is the largest non-DC bin, even under a larger DC} -body {
    spectrum::fundamental_bin [spectrum::power [tones 128 2.0 63 0.3 0.2 20 0.01 0.0]]
} -result 63

test spectrum-sndr {two spurs at -40 dBc each: SNDR 36.99 dB; DC is excluded} -body {
    set p [spectrum::power [tones 128 0.5 17 1.0 0.0 30 [dbc 40] 0.3 45 [dbc 40] 1.1]]
    format %.2f [spectrum::sndr_db $p]
} -result 36.99

test spectrum-worst-a {spur above the fundamental larger (-45) than the one below (-55): SFDR 45} -body {
    set p [spectrum::power [tones 128 0.0 40 1.0 0.0 10 [dbc 55] 0.0 60 [dbc 45] 0.0]]
    format %.2f [spectrum::sfdr_db $p]
} -result 45.00

test spectrum-worst-b {spur below the fundamental larger (-45) than the one above (-55): SFDR 45} -body {
    set p [spectrum::power [tones 128 0.0 40 1.0 0.0 10 [dbc 45] 0.0 60 [dbc 55] 0.0]]
    format %.2f [spectrum::sfdr_db $p]
} -result 45.00

test spectrum-read-ok {a good file reads in order} -body {
    spectrum::read_samples [file join $casedir spectrum_four_samples.txt] 4
} -result {1.0 0.0 -1.0 0.0}

test spectrum-read-missing {a missing file is an error} -body {
    spectrum::read_samples [file join $casedir no_such_samples.txt]
} -returnCodes error -match glob -result {*no readable sample file*}

test spectrum-read-garbled {a garbled number is an error, never a zero} -body {
    spectrum::read_samples [file join $casedir spectrum_garbled_line.txt]
} -returnCodes error -match glob -result {*line 4*}

test spectrum-read-index {indices out of order are an error} -body {
    spectrum::read_samples [file join $casedir spectrum_bad_index.txt]
} -returnCodes error -match glob -result {*expected 1*}

test spectrum-read-count {a count other than the expected one is an error} -body {
    spectrum::read_samples [file join $casedir spectrum_four_samples.txt] 128
} -returnCodes error -match glob -result {*holds 4 samples, expected 128*}

test spectrum-flat {a record with no signal is an error, not a figure} -body {
    spectrum::sfdr_db [spectrum::power [tones 128 0.6 63 0.0 0.0]]
} -returnCodes error -match glob -result {*no power in the fundamental*}

cleanupTests
