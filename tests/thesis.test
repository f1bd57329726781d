# The closed form of the thesis: Rin bounds, feedback network and verdict, against the printed
# digits of the thesis and our own cases
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set case1 [fixture tests/fixtures/thesis_case1.txt]
set case2 [fixture tests/fixtures/thesis_case2.txt]
set chapter4 [fixture tests/fixtures/thesis_chapter4.txt]

proc six {case} {
    lmap key {gm1 gm2 rpi1 rpi2 cpi1 cpi2} { hohga::number [dict get $case $key] }
}

# Case 1, appendix A sample run: printed with five significant digits
test thesis-case1-bounds {upper bound and suggestion of the sample run} -body {
    lassign [hohga::bounds {*}[six $case1] [dict get $case1 lin]] low high suggest
    list [printed $high 4] [printed $suggest 4]
} -result [list [printed [dict get $case1 rin_high] 4] [printed [dict get $case1 rin_suggest] 4]]

test thesis-case1-low-chapter4 {lower bound as chapter 4 prints it (4.169)} -body {
    lassign [hohga::bounds {*}[six $case1] [dict get $case1 lin]] low
    printed $low 3
} -result [printed [dict get $chapter4 rin_low] 3]

test thesis-case1-high-chapter4 {upper bound as chapter 4 prints it (4.692)} -body {
    lassign [hohga::bounds {*}[six $case1] [dict get $case1 lin]] low high
    printed $high 3
} -result [printed [dict get $chapter4 rin_high] 3]

test thesis-case1-network {Rf1 Cf1 Rf2 Cf2 of the sample run for Rin = 4.4 ohm} -body {
    set network [hohga::feedback {*}[six $case1] [dict get $case1 lin] [dict get $case1 rin]]
    lmap key {rf1 cf1 rf2 cf2} { printed [dict get $network $key] 4 }
} -result [lmap key {rf1 cf1 rf2 cf2} { printed [dict get $case1 $key] 4 }]

test thesis-case2-bounds {Case 2 bounds of chapter 4 (1.975 and 2.584)} -body {
    lassign [hohga::bounds {*}[six $case2] [dict get $case2 lin]] low high
    list [printed $low 3] [printed $high 3]
} -result [list [printed [dict get $case2 rin_low] 3] [printed [dict get $case2 rin_high] 3]]

test thesis-case2-network {table 4.1, Case 2: 8471 ohm, 0.474 pF, 6891 ohm, 0.392 pF} -body {
    set network [hohga::feedback {*}[six $case2] [dict get $case2 lin] [dict get $case2 rin]]
    list [printed [dict get $network rf1] 3] [printed [dict get $network cf1] 2] \
        [printed [dict get $network rf2] 3] [printed [dict get $network cf2] 2]
} -result [list [printed [dict get $case2 rf1] 3] [printed [dict get $case2 cf1] 2] \
    [printed [dict get $case2 rf2] 3] [printed [dict get $case2 cf2] 2]]

test thesis-bounds-order {the lower bound comes first whichever pole is lower} -body {
    set low [hohga::bounds {*}[six [fixture tests/cases/hp_pole1_low.txt]] 5e-9]
    set high [hohga::bounds {*}[six [fixture tests/cases/hp_pole1_high.txt]] 5e-9]
    list [expr {[lindex $low 0] < [lindex $low 1]}] [expr {[lindex $high 0] < [lindex $high 1]}]
} -result {1 1}

test thesis-bounds-pole1-high {with Rpi1 Cpi1 below Rpi2 Cpi2: 4.631 to 6.979 ohm, worked through eq. 3.4 and 3.8} -body {
    # eq. 3.4: L/(Rpi1 Cpi1) + 1/gm2 = 5n/(300 x 4.11p) + 1/0.342 = 4.0552 + 2.9240 = 6.9792
    # eq. 3.8: L/(Rpi2 Cpi2) + (1/gm2)/(1 + (Rpi2 Cpi2 - Rpi1 Cpi1)/(gm1 Rpi1 Rpi2 Cpi2))
    #        = 1.7569 + 2.9240/(1 + 1.6130e-9/(0.109 x 300 x 2.8460e-9)) = 1.7569 + 2.9240/1.01733 = 4.6310
    lassign [hohga::bounds {*}[six [fixture tests/cases/hp_pole1_high.txt]] 5e-9] low high
    list [printed $low 3] [printed $high 3]
} -result {4.631e+00 6.979e+00}

# the zero just inside and just outside each pole, in both pole orders
foreach {name file} {low hp_pole1_low.txt high hp_pole1_high.txt} {
    foreach {edge index} {lower 0 upper 1} {
        foreach {side factor expected} {inside 1 1 outside -1 0} {
            if {$edge eq "upper"} {
                set factor [expr {-$factor}]
            }
            test thesis-zero-$side-$edge-pole1-$name "Rin a millionth $side the $edge bound, pole1 $name" -body {
                set hp [six [fixture tests/cases/$file]]
                set bound [lindex [hohga::bounds {*}$hp 5e-9] $index]
                set network [hohga::feedback {*}$hp 5e-9 [expr {$bound*(1 + $factor*1e-6)}]]
                list [dict get $network realizable] [dict exists $network rf1]
            } -result [list $expected $expected]
        }
    }
}

test thesis-zero-reason {an unrealizable case says where the zero lies} -body {
    set network [hohga::feedback {*}[six $case1] 5e-9 4.0]
    dict get $network reason
} -match glob -result {the zero at * rad/s lies at or below both poles*}

test thesis-equal-poles {equal poles leave no room for the zero, at any Rin} -body {
    set hp [six [fixture tests/cases/hp_equal_poles.txt]]
    lassign [hohga::bounds {*}$hp 5e-9] low high
    set network [hohga::feedback {*}$hp 5e-9 $low]
    list [expr {abs($high/$low - 1) < 1e-12}] [dict get $network realizable] [string match *coincide* [dict get $network reason]]
} -result {1 0 1}

test thesis-verdict-orders {verdict in both pole orders} -body {
    list [lindex [hohga::verdict 1e8 2e8 1.5e8] 0] [lindex [hohga::verdict 2e8 1e8 1.5e8] 0] \
        [lindex [hohga::verdict 1e8 2e8 2.5e8] 0] [lindex [hohga::verdict 2e8 1e8 0.5e8] 0] \
        [lindex [hohga::verdict 2e8 1e8 2e8] 0] [lindex [hohga::verdict 1e8 2e8 1e8] 0]
} -result {1 1 0 0 0 0}

test thesis-garbled {a garbled value is an error} -body {
    hohga::bounds 0.1o9 0.342 977 373 4.11e-12 7.63e-12 5e-9
} -returnCodes error -result {gm1 is not a number: '0.1o9'}

test thesis-missing {a missing value is an error} -body {
    hohga::feedback 0.109 0.342 977 373 4.11e-12 7.63e-12 5e-9
} -returnCodes error -match glob -result {wrong # args*}

test thesis-zero-value {a zero value is an error} -body {
    hohga::bounds 0.109 0 977 373 4.11e-12 7.63e-12 5e-9
} -returnCodes error -result {gm2 must be above zero, not 0}

test thesis-negative-rin {a negative Rin is an error} -body {
    hohga::feedback {*}[six $case1] 5e-9 -4.4
} -returnCodes error -result {rin must be above zero, not -4.4}

test thesis-number-suffix {SPICE suffixes} -body {
    lmap {text value} {5n 5e-9 4.11p 4.11e-12 2meg 2e6 1e-3 1e-3 10K 1e4 3m 3e-3 7f 7e-15} { near [hohga::number $text] $value 1e-12 }
} -result {1 1 1 1 1 1 1}

test thesis-number-garbled {text that is no number fails} -body {
    hohga::number 5nH
} -returnCodes error -result {not a number: '5nH'}

test thesis-number-empty {an empty value fails} -body {
    hohga::number ""
} -returnCodes error -result {not a number: ''}

cleanupTests
