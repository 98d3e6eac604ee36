# Tests of benches/lib/netcount.tcl, and the lane's MOSFET budget (900, DR8) on the built netlists.
package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib netcount.tcl]

test netcount-1 {a known hierarchy: 14 MOSFETs, the MIM not counted, continuation lines joined} {
    netcount::mosfets [netcount::load [list [file join $root tests cases netcount_small.spice]]] top
} 14
test netcount-2 {a leaf alone} {
    netcount::mosfets [netcount::load [list [file join $root tests cases netcount_small.spice]]] inv
} 2
test netcount-3 {an undefined subcircuit is an error, never a short count} -body {
    set d [netcount::load [list [file join $root tests cases netcount_small.spice]]]
    dict set d top [concat [dict get $d top] nosuchcell]
    netcount::mosfets $d top
} -returnCodes error -match glob -result {*nosuchcell*}
test netcount-4 {a missing file is an error} -body {
    netcount::load [list [file join $root tests cases nothing.spice]]
} -returnCodes error -match glob -result {*cannot read*}
test lane-budget {the lane, from the built xschem netlists and the SPICE levels, has at most 900 MOSFETs} -body {
    set files [concat [glob -directory [file join $root build xschem] *.spice] [glob -directory [file join $root spice] *.spice]]
    set n [netcount::mosfets [netcount::load $files] dibulk_lane]
    puts "dibulk_lane: $n MOSFETs"
    expr {$n <= 900}
} -result 1
cleanupTests
