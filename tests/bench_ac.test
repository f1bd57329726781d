# The ac deck's measures against hand-calculated impedances of passive stand-ins
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set pi [expr {acos(-1)}]

# Z of R + sL, with Cp across the port and Rp across L (a value of 0 leaves it out)
proc z_stand_in {f r l cp rp} {
    set s [list 0.0 [expr {2*$::pi*$f}]]
    set zl [c* $s [list $l 0.0]]
    if {$rp > 0} { set zl [c/ [c* $zl [list $rp 0.0]] [c+ $zl [list $rp 0.0]]] }
    set z [c+ [list $r 0.0] $zl]
    if {$cp > 0} { set z [c/ $z [c+ {1.0 0.0} [c* [c* $s [list $cp 0.0]] $z]]] }
    return $z
}

proc l_nh {z f} { expr {[lindex $z 1]/(2*$::pi*$f)*1e9} }

test ac-series-rl {L, Q and Re(Z) of 4 ohm in series with 5 nH} -body {
    set v [run_bench ac ac_series_rl]
    list [near [dict get $v l_min_nh] 5.0 1e-3] [near [dict get $v l_max_nh] 5.0 1e-3] \
        [near [dict get $v q_500m] [expr {2*$pi*5e8*5e-9/4.0}] 1e-3] \
        [near [dict get $v rin_min_ohm] 4.0 1e-3] [near [dict get $v rin_wide_ohm] 4.0 1e-3]
} -result {1 1 1 1 1}

test ac-rising-l {L rises with frequency: l_min at 100 MHz, l_max at 1 GHz, rin_wide at 20 GHz} -body {
    set v [run_bench ac ac_rlc]
    set z100m [z_stand_in 1e8 4 5e-9 0.5e-12 0]
    set z500m [z_stand_in 5e8 4 5e-9 0.5e-12 0]
    set z1g [z_stand_in 1e9 4 5e-9 0.5e-12 0]
    set z20g [z_stand_in 2e10 4 5e-9 0.5e-12 0]
    set z100k [z_stand_in 1e5 4 5e-9 0.5e-12 0]
    list [near [dict get $v l_min_nh] [l_nh $z100m 1e8] 2e-3] [near [dict get $v l_max_nh] [l_nh $z1g 1e9] 2e-3] \
        [near [dict get $v q_500m] [expr {[lindex $z500m 1]/[lindex $z500m 0]}] 2e-3] \
        [near [dict get $v rin_min_ohm] [lindex $z100k 0] 2e-3] [near [dict get $v rin_wide_ohm] [lindex $z20g 0] 2e-3]
} -result {1 1 1 1 1}

test ac-falling-l {L falls with frequency: l_max at 100 MHz, l_min at 1 GHz, rin_wide at 2 GHz} -body {
    set v [run_bench ac ac_rl_shunt]
    set z100m [z_stand_in 1e8 4 5e-9 0 100]
    set z1g [z_stand_in 1e9 4 5e-9 0 100]
    set z2g [z_stand_in 2e9 4 5e-9 0 100]
    set z100k [z_stand_in 1e5 4 5e-9 0 100]
    list [near [dict get $v l_max_nh] [l_nh $z100m 1e8] 2e-3] [near [dict get $v l_min_nh] [l_nh $z1g 1e9] 2e-3] \
        [near [dict get $v rin_min_ohm] [lindex $z100k 0] 2e-3] [near [dict get $v rin_wide_ohm] [lindex $z2g 0] 2e-3]
} -result {1 1 1 1}

test ac-flatness {max over min of Re(Z) from 10 MHz to 1 GHz: 1 for a series R, rising for a shunted L} -body {
    set flat [dict get [run_bench ac ac_series_rl] r_flatness]
    set rising [dict get [run_bench ac ac_rl_shunt] r_flatness]
    set expected [expr {[lindex [z_stand_in 1e9 4 5e-9 0 100] 0]/[lindex [z_stand_in 1e7 4 5e-9 0 100] 0]}]
    list [near $flat 1.0 1e-6] [near $rising $expected 2e-3] [expr {$expected > 1.5}]
} -result {1 1 1}

test ac-no-cell {a deck without the cell fails} -body {
    run_bench ac ac_wrong_name
} -returnCodes error -match glob -result {ngspice:*}

cleanupTests
