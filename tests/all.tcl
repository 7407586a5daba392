# Project tests written with tcltest: every *.test file in this folder.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -file *.test -singleproc 1 -verbose e

# The counts are cumulative in one interpreter, so the largest seen is the total.
set run_total 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::run_total [expr {max($::run_total, $numTests(Total))}]
}

# runAllTests returns 1 after a failed case or a test file that stopped with an error.
set status [tcltest::runAllTests]
puts "test cases run: $run_total"
exit [expr {$status != 0 || $run_total == 0}]
