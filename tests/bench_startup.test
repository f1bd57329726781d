# The startup deck's error and VCE figures against stand-ins with known currents and waveforms
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

test startup-settles {currents that follow the supply read under 0.01% on both ramps} -body {
    set v [run_bench startup startup_settles]
    list [expr {[dict get $v ic2_error_pct] < 0.01}] [expr {[dict get $v i1_error_pct] < 0.01}]
} -result {1 1}

# 100 |ic2_fast/ic2_dc - 1| is the figure by hand; the fast ramp already misses 5%, so the slow
# ramp is not run and the figure is the fast ramp's
test startup-just-past {IC2 still 5.1% low at 20 us: just past the row's 5%, and equal to the hand figure} -body {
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

# VCE over the ramps

# Q2's VCE is 145/330 of VDD, so it crosses 1.4 V at 1.4/1.45 of each ramp and stays above to the
# end of the run: 20 us and 12 ms, the ramps 1 us and 10 ms long
test startup-vce-just-past {Q2 peaks at 1.45 V, the highest: time above 1.4 V as worked from the ramps} -body {
    set v [run_bench startup startup_vce_past]
    set crossing [expr {1.4/1.45}]
    list [near [dict get $v vce_q2_slow] 1.45 1e-3] \
        [near [dict get $v vce_above_fast] [expr {20 - $crossing}] 1e-3] \
        [near [dict get $v vce_above_slow] [expr {12e3 - 10e3*$crossing}] 0.01] \
        [near [dict get $v vce_rest_slow] 0.99 1e-3] [expr {[dict get $v vce_q1_slow] < 0.9}] \
        [near [dict get $v vce_max_v] [dict get $v vce_q2_slow] 1e-5]
} -result {1 1 1 1 1 1}

test startup-vce-just-under {Q2 peaks at 1.35 V: no time above 1.4 V, and the rest reads 0 with no third HBT} -body {
    set v [run_bench startup startup_vce_under]
    set result [list [near [dict get $v vce_q2_slow] 1.35 1e-3] [near [dict get $v vce_max_v] 1.35 1e-3]]
    foreach name {vce_above_fast vce_above_slow vce_rest_fast vce_rest_slow} {
        lappend result [expr {[dict get $v $name] == 0}]
    }
    set result
} -result {1 1 1 1 1 1}

# 106.25k || 100k on 10 nF is tau = 0.51515 ms towards 100/206.25 of VDD, 1.6 V; the ramp leaves it
# 1.6 tau/T (1 - exp(-T/tau)) short at 10 ms, and 2 ms later that is down by exp(-2 ms/tau)
test startup-vce-rest-slow {a third HBT is the highest, on the slow ramp only: vce_max_v is the slow ramp's} -body {
    set v [run_bench startup startup_vce_rest]
    set tau 0.51515e-3
    set short [expr {1.6*$tau/10e-3*(1 - exp(-10e-3/$tau))*exp(-2e-3/$tau)}]
    set fast [tcl::mathfunc::max {*}[lmap group {q2 q1 rest} {dict get $v vce_${group}_fast}]]
    list [near [dict get $v vce_rest_slow] [expr {1.6 - $short}] 1e-3] [near [dict get $v vce_q2_slow] 1.2 1e-3] \
        [near $fast 1.2 1e-3] [near [dict get $v vce_max_v] [dict get $v vce_rest_slow] 1e-5]
} -result {1 1 1 1}

# 2 nF takes (1 - 0.4) of the 3.3 V/us ramp across the upper resistor into the divider's 79.2 ohm,
# with tau = 158 ns, for the ramp's 1 us
test startup-vce-kick-fast {a kick that only the fast ramp gives: vce_max_v is the fast ramp's} -body {
    set v [run_bench startup startup_vce_kick]
    set thevenin [expr {198.0*132/330}]
    set tau [expr {2e-9*$thevenin}]
    set kick [expr {2e-9*0.6*3.3e6*$thevenin*(1 - exp(-1e-6/$tau))}]
    set fast [dict get $v vce_q2_fast]
    list [near [dict get $v vce_q2_slow] 1.32 1e-3] [near [expr {$fast - [dict get $v vce_q2_slow]}] $kick 0.02] \
        [near [dict get $v vce_max_v] $fast 1e-5]
} -result {1 1 1}

test startup-vce-missed {a fast ramp that misses 5% leaves no vce_max_v and no slow VCE} -body {
    set v [run_bench startup startup_slow]
    list [dict exists $v vce_q2_fast] [dict exists $v vce_max_v] [dict exists $v vce_q2_slow]
} -result {1 0 0}

test startup-vce-no-q2 {a core without xq2 stops the bench before ngspice runs} -body {
    run_bench startup startup_vce_no_q2
} -returnCodes error -result {the netlist has no npn13G2 xdut.xq2 in hohga_core}

test startup-vce-three-terminals {an npn13G2 with its substrate left off stops the bench} -body {
    run_bench startup startup_vce_three_terminals
} -returnCodes error -result {xdut.xq3: an npn13G2 with 3 terminals}

cleanupTests
