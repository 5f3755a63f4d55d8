package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -tmpdir [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
tcltest::configure {*}$argv

set test_files [tcltest::GetMatchingFiles]

# Each test file runs in its own tclsh and its summary line adds once to
# Total, so a file that dies before reporting is counted as a failure below.
set reported 0
trace add variable ::tcltest::numTests(Total) write {apply {args {incr ::reported}}}

proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
    set ::files_reported $::reported
}

tcltest::runAllTests

set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
set silent [expr {[llength $test_files] - $files_reported}]
if {$silent > 0} {
    puts "$silent test file(s) did not report a summary"
    incr failed $silent
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
