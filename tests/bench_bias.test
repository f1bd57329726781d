# The bias deck's currents and their signs against mirrors of known ratio
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# 31 and 34 fingers on 10 uA diodes: 310 and 340 uA within the mirrors' drain-voltage error, and
# 34/31 - 1 = 9.68% between them; the supply current besides the feed is the two 10 uA sources
# and the 20 uA that the IBIAS sink draws through rbias, 40 uA
test bias-mirror {NG into 31 fingers, PG into 34} -body {
    set v [run_bench bias bias_mirror]
    list [near [dict get $v iout_ua] 310 0.03] [near [dict get $v ifeed_ua] 340 0.03] \
        [near [dict get $v feed_margin_pct] 9.68 0.15] [near [dict get $v isupply_ua] 40 1e-3]
} -result {1 1 1 1}

test bias-reversed {gate lines exchanged at the cell turn both copies hard on, far from 310 and 340 uA} -body {
    set v [run_bench bias bias_reversed]
    list [expr {[dict get $v iout_ua] > 1000}] [expr {[dict get $v ifeed_ua] > 1000}] [expr {[dict get $v feed_margin_pct] < 0}]
} -result {1 1 1}

test bias-missing-cell {a deck without hohga_bias fails} -body {
    run_bench bias supply_no_bias
} -returnCodes error -match glob -result {ngspice:*}

cleanupTests
