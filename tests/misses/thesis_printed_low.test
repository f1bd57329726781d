# Listed miss: the lower bound of the appendix A sample run as the text conversion prints it.
# The text reads 4.16992e+000; eq. 3.4 gives 4.16916, which chapter 4 prints as 4.169, and the
# printed suggestion 4.4229 is the geometric mean of 4.16916 and 4.6922 (with 4.16992 it would be
# 4.4233). The digit 9 is taken to be a scan error, but the test stays as the issue wrote it.
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [info script]]] lib.tcl]

set case1 [fixture tests/fixtures/thesis_case1.txt]

test miss-thesis-case1-low {lower bound of the sample run to the digits the text prints} -body {
    set hp [lmap key {gm1 gm2 rpi1 rpi2 cpi1 cpi2} { hohga::number [dict get $case1 $key] }]
    lassign [hohga::bounds {*}$hp [dict get $case1 lin]] low
    printed $low 5
} -result [printed [dict get $case1 rin_low] 5]

cleanupTests
