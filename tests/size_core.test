# The first-sizing script: drawn sizes against the kit's formulas
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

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

cleanupTests
