# bin/hohga: batch and interactive use, and its errors
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc case {name} { file join $::root tests cases $name }

test cli-bounds-file {bounds from a file of NAME = VALUE lines} -body {
    lassign [hohga_cli [list bounds -f [case hp_pole1_low.txt]]] code out err
    set values [figures $out]
    list $code [printed [dict get $values rin_low_ohm] 4] [printed [dict get $values rin_high_ohm] 4] \
        [printed [dict get $values rin_suggest_ohm] 4]
} -result {0 4.1692e+00 4.6922e+00 4.4229e+00}

test cli-feedback-words {feedback from NAME=VALUE words with SPICE suffixes: the sample run's network} -body {
    lassign [hohga_cli {feedback gm1=0.109 gm2=0.342 rpi1=977 rpi2=373 cpi1=4.11p cpi2=7.63p l=5n rin=4.4}] code out
    set values [figures $out]
    list $code [dict get $values verdict] [printed [dict get $values rf1_ohm] 4] [printed [dict get $values cf1_f] 4] \
        [printed [dict get $values rf2_ohm] 4] [printed [dict get $values cf2_f] 4]
} -result {0 realizable 1.0767e+04 3.7293e-13 9.6214e+03 2.9580e-13}

test cli-feedback-file-and-word {a file and a word on the same line; the word adds rin} -body {
    lassign [hohga_cli [list feedback -f [case hp_pole1_low.txt] rin=4.4]] code out
    list $code [printed [dict get [figures $out] rf1_ohm] 4]
} -result {0 1.0767e+04}

test cli-unrealizable {an Rin under the bound prints the verdict and reason and no element values} -body {
    lassign [hohga_cli [list feedback -f [case hp_pole1_low.txt] rin=4.0]] code out
    set values [figures $out]
    list $code [dict get $values verdict] [string match "the zero at*" [dict get $values reason]] \
        [llength [lsearch -all -regexp [dict keys $values] {^[rc]f[12]}]]
} -result {0 {not realizable} 1 0}

test cli-equal-poles {equal poles: not realizable, with the reason} -body {
    lassign [hohga_cli [list feedback -f [case hp_equal_poles.txt] rin=5]] code out
    list $code [string match *coincide* [dict get [figures $out] reason]]
} -result {0 1}

test cli-zin {zin prints L, R and Q} -body {
    lassign [hohga_cli {zin gm1=0.109 gm2=0.342 rpi1=977 rpi2=373 cpi1=4.11p cpi2=7.63p rf1=10767 cf1=0.37293p rf2=9621.4 cf2=0.2958p f=100meg}] code out
    set values [figures $out]
    list $code [expr {[dict get $values l_nh] > 4.6 && [dict get $values l_nh] < 5.4}] [dict exists $values q]
} -result {0 1 1}

test cli-garbled {a garbled value: an error naming it, exit 1} -body {
    hohga_cli [list bounds -f [case hp_garbled.txt]]
} -result {1 {} {hohga: not a number: '0.1o9'}}

test cli-missing {a missing value: an error naming it, exit 1} -body {
    hohga_cli [list bounds -f [case hp_missing.txt]]
} -result {1 {} {hohga: missing value: cpi2}}

test cli-zero {a zero value: exit 1} -body {
    hohga_cli [list bounds -f [case hp_zero.txt]]
} -result {1 {} {hohga: gm2 must be above zero, not 0.0}}

test cli-negative {a negative value: exit 1} -body {
    hohga_cli {bounds gm1=-0.109 gm2=0.342 rpi1=977 rpi2=373 cpi1=4.11p cpi2=7.63p l=5n}
} -result {1 {} {hohga: gm1 must be above zero, not -0.109}}

test cli-no-equals {a line that is no NAME = VALUE: exit 1} -body {
    lassign [hohga_cli [list bounds -f [case hp_no_equals.txt]]] code out err
    list $code [string match "*line 3 is not NAME = VALUE*" $err]
} -result {1 1}

test cli-unknown-name {an unknown name: exit 1} -body {
    lassign [hohga_cli {bounds gm3=0.1}] code out err
    list $code [string match "hohga: unknown value 'gm3'*" $err]
} -result {1 1}

test cli-no-file {a file that does not exist: exit 1} -body {
    hohga_cli [list bounds -f [case no_such.txt]]
} -result [list 1 {} "hohga: cannot read [case no_such.txt]"]

test cli-unknown-command {an unknown command: exit 1} -body {
    lindex [hohga_cli {size l=5n}] 0
} -result 1

test cli-oppoint {oppoint prints the effective values of each instance} -body {
    lassign [hohga_cli [list oppoint [case oppoint_single.sp] xq1 run=[file join $root build tests cli_oppoint]]] code out
    set values [figures $out]
    list $code [expr {[dict get $values xq1.gm_eff] > 0.010 && [dict get $values xq1.gm_eff] < 0.017}]
} -result {0 1}

test cli-oppoint-failed-run {an ngspice run that fails: exit 1} -body {
    lassign [hohga_cli [list oppoint [case oppoint_garbled.sp] xq1 run=[file join $root build tests cli_oppoint]]] code out err
    list $code [string match "hohga: ngspice failed*" $err]
} -result {1 1}

test cli-design-unknown {design with an unknown option: exit 1} -body {
    lassign [hohga_cli {design cb3=1p}] code out err
    list $code $err
} -result {1 {hohga: unknown design option 'cb3'}}

test cli-retune-no-values {retune with a values file that does not exist: exit 1} -body {
    lassign [hohga_cli [list retune values=[case no_such.tcl]]] code out err
    list $code [string match "hohga: cannot read the values file*" $err]
} -result {1 1}

test cli-predict-unknown {predict with an unknown option: exit 1} -body {
    lassign [hohga_cli {predict corner=tt}] code out err
    list $code [string match "hohga: unknown option 'corner=tt'*" $err]
} -result {1 1}

# The questions of appendix A: the six values, L, then Rin; a second pass with Rin under the bound
test cli-interactive {asks the thesis program's questions and loops on L and Rin} -body {
    set answers "0.109\n0.342\n977\n373\n4.11p\n7.63p\n5n\n4.4\nY\n5n\n4.0\nN\n"
    lassign [hohga_cli {} $answers] code out
    list $code [regexp -all {Type in desired value of Lin} $out] \
        [string match "*Rin must lie between 4.1692e+00 and 4.6922e+00 ohms, suggest 4.4229e+00*" $out] \
        [string match "*rf1   = 1.0767e+04    cf1   = 3.7293e-13*" $out] \
        [string match "*Not realizable: the zero*" $out]
} -result {0 2 1 1 1}

test cli-interactive-garbled {a garbled answer: exit 1} -body {
    lassign [hohga_cli {} "0.109\nabc\n"] code out err
    list $code $err
} -result {1 {hohga: not a number: 'abc'}}

test cli-interactive-end {input that ends before the questions do: exit 1} -body {
    lassign [hohga_cli {} "0.109\n"] code out err
    list $code [string match "hohga: no answer to*" $err]
} -result {1 1}

cleanupTests
