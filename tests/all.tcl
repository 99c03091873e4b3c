# Runs every tcltest file in this folder and fails when any case fails
# The hook runs after each file and last for the whole run, so the last call holds the totals.
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
runAllTests

puts "tcltest: $passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
