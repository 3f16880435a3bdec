# Runs every tcltest file in this folder; the last hook call carries the totals
package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tcltest]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

set totals {passed 0 failed 0 skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    dict set ::totals passed $numTests(Passed)
    dict set ::totals failed $numTests(Failed)
    dict set ::totals skipped $numTests(Skipped)
}
runAllTests

puts "tcltest: [dict get $totals passed] passed, [dict get $totals failed] failed, [dict get $totals skipped] skipped"
if {[dict get $totals failed] || [dict get $totals passed] == 0} {
    exit 1
}
