#!/usr/bin/env tclsh
# Runs every tests/*.test file and exits non-zero on any failure. The files in tests/misses hold
# listed misses: cases that fail and stay in; they are run and counted apart and do not fail.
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

proc run_files {files} {
    foreach file $files {
        puts "== [file tail $file]"
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "[file tail $file] did not run: $message"
            dict incr ::totals failed
        }
    }
}

configure -verbose e -testdir $here
run_files [lsort [glob -directory $here *.test]]
set main $totals

set totals [dict create passed 0 failed 0 skipped 0]
run_files [lsort [glob -nocomplain -directory [file join $here misses] *.test]]
puts "listed misses, not counted: [dict get $totals failed] still failing, [dict get $totals passed] now passing"

puts "[dict get $main passed] passed, [dict get $main failed] failed"
exit [expr {[dict get $main failed] > 0 || [dict get $main passed] == 0}]
