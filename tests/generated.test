# The committed generated files equal what their generators write now.
package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
test stair-inc {benches/stair.inc is what benches/gen_stair.tcl writes} -body {
    set new [exec tclsh [file join $root benches gen_stair.tcl]]
    set f [open [file join $root benches stair.inc]]; set old [read $f]; close $f
    expr {[string trim $new] eq [string trim $old]}
} -result 1
cleanupTests
