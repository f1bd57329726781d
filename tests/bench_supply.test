# The supply deck's current and worst VCE against stand-ins with known node voltages
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# 3.3 V across 1 kohm, and the 20 uA reference drawn through 10 kohm
set idd [expr {3.3/1e3*1e3 + 0.02}]

test supply-q1-highest {Q1 has the highest VCE, 1.9 V - 0.8 V} -body {
    set v [run_bench supply supply_q1_high]
    list [near [dict get $v idd_max_ma] $idd 1e-4] [near [dict get $v vce_max_v] 1.1 1e-6]
} -result {1 1}

test supply-q2-highest {Q2 has the highest VCE, 1.2 V at P} -body {
    set v [run_bench supply supply_q2_high]
    list [near [dict get $v idd_max_ma] $idd 1e-4] [near [dict get $v vce_max_v] 1.2 1e-6]
} -result {1 1}

test supply-bias-highest {an HBT of the reference has the highest VCE, 1.6 V - 0.35 V} -body {
    set v [run_bench supply supply_bias_high]
    list [near [dict get $v vce_max_v] 1.25 1e-6] [near [dict get $v vcb_q1_v] 0.1 1e-6]
} -result {1 1}

test supply-missing-node {a cell without the reference's nodes fails} -body {
    run_bench supply supply_no_bias
} -returnCodes error -match glob -result {ngspice:*}

cleanupTests
