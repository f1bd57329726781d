#!/usr/bin/env tclsh
# Runs every tests/*.test file and exits non-zero on any failure.
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]

# tcltest resets its counts in cleanupTests, so they are summed here first
proc tcltest::cleanupTestsHook {} {
    foreach {key name} {passed Passed failed Failed skipped Skipped} {
        dict incr ::totals $key $tcltest::numTests($name)
    }
}

configure -verbose e -testdir $here
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] did not run: $message"
        dict incr totals failed
    }
}

puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] > 0 || [dict get $totals passed] == 0}]
