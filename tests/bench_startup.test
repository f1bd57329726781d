# The startup deck's error figures against stand-ins that settle, lag just past 5%, stay dead,
# start only on the fast ramp, and have no current even at DC
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

test startup-settles {currents that follow the supply read under 0.01% on both ramps} -body {
    set v [run_bench startup startup_settles]
    list [expr {[dict get $v ic2_error_pct] < 0.01}] [expr {[dict get $v i1_error_pct] < 0.01}]
} -result {1 1}

# 100 |ic2_fast/ic2_dc - 1| is the figure by hand; the fast ramp already misses 5%, so the slow
# ramp is not run and the figure is the fast ramp's
test startup-just-past {IC2 still 5.1% low at 50 us: just past the row's 5%, and equal to the hand figure} -body {
    set v [run_bench startup startup_slow]
    set hand [expr {100*abs([dict get $v ic2_fast]/[dict get $v ic2_dc] - 1)}]
    set error [dict get $v ic2_error_pct]
    list [expr {$error > 5.0 && $error < 5.3}] [near $error $hand 0.01] [expr {[dict get $v i1_error_pct] < 0.01}] \
        [dict exists $v ic2_slow]
} -result {1 1 1 0}

test startup-dead {a cell that stays at zero current reads 100% on both figures} -body {
    set v [run_bench startup startup_dead]
    list [near [dict get $v ic2_error_pct] 100 1e-3] [near [dict get $v i1_error_pct] 100 1e-3]
} -result {1 1}

# the worst of the two ramps, once from each: startup_slow is worst on the fast ramp
test startup-worst-slow-ramp {a cell that starts only on the fast ramp is judged by the slow one} -body {
    set v [run_bench startup startup_kick]
    list [near [dict get $v i1_error_pct] 100 1e-3] [expr {abs([dict get $v ie1_fast]) > 1e-6}]
} -result {1 1}

test startup-zero-dc {no current at DC leaves no figure to judge, which sign-off counts as a failure} -body {
    set code [catch {run_bench startup startup_zero} message]
    set stream [open [file join $root build tests startup_startup_zero run.log]]
    set log [read $stream]
    close $stream
    list $code $message [string match "*the DC value of IC2 is zero*" $log]
} -result {1 {the deck printed no figure} 1}

cleanupTests
