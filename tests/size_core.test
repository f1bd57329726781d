# The first-sizing script: closed form against the thesis sample run, drawn sizes against the kit's formulas
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set stream [open [file join $root tests fixtures thesis_case1.txt]]
set case {}
foreach line [split [read $stream] \n] {
    if {[regexp {^(\w+)\s+(\S+)$} $line -> key value]} { dict set case $key $value }
}
close $stream

proc printed {value digits} { format %.${digits}e $value }

test size-thesis-network {Rf1 Cf1 Rf2 Cf2 of appendix A to the digits printed} -body {
    dict with case {
        set net [size::closed_form $gm1 $gm2 $rpi1 $rpi2 $cpi1 $cpi2 $lin $rin]
    }
    lmap key {rf1 cf1 rf2 cf2} { expr {[printed [dict get $net $key] 4] eq [printed [dict get $case $key] 4]} }
} -result {1 1 1 1}

test size-thesis-upper-bound {eq. 3.8 bound of appendix A} -body {
    dict with case {
        set net [size::closed_form $gm1 $gm2 $rpi1 $rpi2 $cpi1 $cpi2 $lin $rin]
    }
    expr {[printed [dict get $net high] 4] eq [printed [dict get $case rin_high] 4]}
} -result 1

test size-below-bound {an Rin under the lower bound is unrealizable and gives no network} -body {
    dict with case {
        set net [size::closed_form $gm1 $gm2 $rpi1 $rpi2 $cpi1 $cpi2 $lin 4.0]
    }
    list [dict get $net realizable] [dict exists $net rf1]
} -result {0 0}

test size-above-bound {an Rin over the upper bound is unrealizable} -body {
    dict with case {
        set net [size::closed_form $gm1 $gm2 $rpi1 $rpi2 $cpi1 $cpi2 $lin 4.8]
    }
    dict get $net realizable
} -result 0

test size-mim-side {a 26.61 um cmim square is 1.5 fF/um2 plus 40 aF/um of edge} -body {
    set side 26.61e-6
    set c [expr {1.5e-3*$side*$side + 4e-11*4*$side}]
    near [size::mim_side $c] $side 1e-9
} -result 1

test size-rsil-segment {a 0.5 um x 27.85 um rsil segment: 2 heads of 9 ohm and 27.85/0.51 squares of 7 ohm} -body {
    near [size::rsil_segment 27.85e-6 0.5e-6] [expr {18.0 + 7.0*27.85/0.51}] 1e-9
} -result 1

test size-rsil-string {29 segments of 27.85 um make the string when 28 um is allowed} -body {
    set r [expr {29*[size::rsil_segment 27.85e-6 0.5e-6]}]
    lassign [size::rsil_string $r 0.5e-6 28e-6] count l
    list $count [near $l 27.85e-6 1e-9]
} -result {29 1}

test size-rsil-string-short {with 27.8 um allowed, just under 27.85 um, one more and shorter segment} -body {
    set r [expr {29*[size::rsil_segment 27.85e-6 0.5e-6]}]
    lassign [size::rsil_string $r 0.5e-6 27.8e-6] count l
    list $count [expr {$l < 27.8e-6}] [near [expr {$count*[size::rsil_segment $l 0.5e-6]}] $r 1e-9]
} -result {30 1 1}

test size-number-suffix {SPICE suffixes} -body {
    lmap {text value} {5n 5e-9 4.11p 4.11e-12 2meg 2e6 1e-3 1e-3 10K 1e4} { near [size::number $text] $value 1e-12 }
} -result {1 1 1 1 1}

test size-number-garbled {text that is no number fails} -body {
    size::number 5nH
} -returnCodes error -result {not a number: '5nH'}

test size-number-empty {an empty value fails} -body {
    size::number ""
} -returnCodes error -result {not a number: ''}

cleanupTests
