package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# a failed case fails the run, so that make test stops CI
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
runAllTests
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $passed == 0} {
    exit 1
}
