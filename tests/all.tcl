# Mutrim test runner

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -verbose {body pass error} -notfile {}
tcltest::configure {*}$argv

# Keep totals before reset
# tcltest exits 0 even when tests fail, so the counts are taken here and the exit status
# is set from them.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

# Run the test files
set passed 0
set failed 0
set troubled [tcltest::runAllTests]

# Count a stopped file as failed
if {$troubled && $failed == 0} {
    puts "a test file stopped before reporting its totals; counted as one failure"
    incr failed
}

# Fail a run with no tests
if {$passed + $failed == 0} {
    puts "no test ran"
    incr failed
}

# Report and exit
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
