# Runs every tcltest file under tests/ and prints one closing line
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total [list $numTests(Passed) $numTests(Failed)]
}
runAllTests
lassign $::total passed failed
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
