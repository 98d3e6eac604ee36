# Runs every tests/*.test file with tcltest and ends with one line 'N passed, N failed'.
# A test file that cannot be read or that errors counts as a failure, never as a pass.
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dibulk-tests-[pid]]
file mkdir $tmp
configure -testdir $here -tmpdir $tmp -file *.test -singleproc 1 -verbose e
set total 0; set passed 0; set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total [expr {$::total + $numTests(Total)}]
    set ::passed [expr {$::passed + $numTests(Passed)}]
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} { puts "no test files"; puts "0 passed, 1 failed"; exit 1 }
foreach f $files {
    if {[catch {source $f} err]} {
        puts "ERROR in [file tail $f]: $err"
        incr failed
    }
}
file delete -force $tmp
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
