# The late-IBIAS deck's VCE and current figures against stand-ins with known waveforms
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# Q2's VCE in late_sink and late_rest: 145/330 of the IBIAS pin
set share [expr {145/330.0}]

# The pin sits at VDD until 11 us, then falls linearly by 10 kohm x 20 uA = 0.2 V up to 12 us.
# Q2 crosses 1.4 V going up during the 1 us ramp and going down while the sink turns on.
set rise [expr {1.4/(3.3*$share)}]
set fall [expr {11 + (3.3 - 1.4/$share)/0.2}]

test late-sink-late {the sink is off through the ramp: Q2 peaks at 1.45 V and is above 1.4 V until the turn-on pulls it under} -body {
    set v [run_bench late late_sink]
    list [near [dict get $v vce_late_v] [expr {3.3*$share}] 1e-3] \
        [expr {$fall > 11 && $fall < 12}] \
        [near [dict get $v vce_above_late] [expr {$fall - $rise}] 5e-3]
} -result {1 1 1}

test late-q2-highest {Q2 at 1.45 V above a third HBT at 0.99 V: vce_late_v is Q2's} -body {
    set v [run_bench late late_sink]
    list [near [dict get $v vce_q2_late] 1.45 1e-3] [near [dict get $v vce_rest_late] 0.99 1e-3] \
        [expr {[dict get $v vce_q1_late] < 0.9}] [near [dict get $v vce_late_v] [dict get $v vce_q2_late] 1e-5]
} -result {1 1 1 1}

# 1.0625k || 1k on 11.65 nF is tau = 6.0 us towards 1.6 V. After the 1 us ramp the node is short
# of 1.6 V by 1.6 (tau/T)(exp(T/tau) - 1) exp(-t/tau), which reaches 0.2 V near 13 us, when Q2 is
# already under 1.4 V.
test late-rest-highest {a third HBT passes Q2 after the sink is on: vce_late_v is its, and the time above adds both spells} -body {
    set v [run_bench late late_rest]
    set tau [expr {11.65e-3*1062.5*1000/2062.5}]
    set lag [expr {$tau*(exp(1/$tau) - 1)}]
    set crossing [expr {-$tau*log(0.2/(1.6*$lag))}]
    set end [expr {1.6*(1 - $lag*exp(-20/$tau))}]
    list [near [dict get $v vce_rest_late] $end 1e-3] [near [dict get $v vce_q2_late] 1.45 1e-3] \
        [near [dict get $v vce_late_v] [dict get $v vce_rest_late] 1e-5] \
        [near [dict get $v vce_above_late] [expr {$fall - $rise + 20 - $crossing}] 5e-3]
} -result {1 1 1 1}

test late-under {Q2 peaks at 1.35 V: no time above 1.4 V, and the rest reads 0 with no third HBT} -body {
    set v [run_bench late late_under]
    list [near [dict get $v vce_late_v] 1.35 1e-3] [expr {[dict get $v vce_above_late] == 0}] \
        [expr {[dict get $v vce_rest_late] == 0}]
} -result {1 1 1}

# late_sink's collector moves at 11 us, and its DC is taken with the sink on
test late-settles {a core that has settled by 20 us reads under 0.01% on both currents} -body {
    set v [run_bench late late_sink]
    list [expr {[dict get $v ic2_late_pct] < 0.01}] [expr {[dict get $v i1_late_pct] < 0.01}]
} -result {1 1}

# IC2 follows the 10 kohm, 1.3 nF node, which the 1 us ramp leaves short of VDD by the fraction
# (tau/T)(exp(T/tau) - 1) exp(-t/tau)
test late-lag {IC2 still 22% low at 20 us reads the figure worked from the RC} -body {
    set v [run_bench late late_lag]
    set tau 13.0
    set hand [expr {100*$tau*(exp(1/$tau) - 1)*exp(-20/$tau)}]
    list [near [dict get $v ic2_late_pct] $hand 0.01] [expr {[dict get $v i1_late_pct] < 0.01}]
} -result {1 1}

test late-no-q2 {a core without xq2 stops the bench before ngspice runs} -body {
    run_bench late late_no_q2
} -returnCodes error -result {the netlist has no npn13G2 xdut.xq2 in hohga_core}

test late-zero-dc {no Q1 emitter current at DC leaves no figure to judge, and the deck says why} -body {
    set code [catch {run_bench late late_zero} message]
    set stream [open [file join $root build tests late_late_zero run.log]]
    set log [read $stream]
    close $stream
    list $code $message [string match "*the DC value of Q1's emitter current is zero*" $log]
} -result {1 {the deck printed no figure} 1}

cleanupTests
