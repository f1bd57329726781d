# The deck runner on a stand-in extracted netlist: guesses for pieces and HBT inner nodes, the bias
# cell's probes renamed to flat nets, and failures that must stop it
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc run_deck {bench case} {
    set ::env(SIGNOFF_DIR) [file join $::root build tests deck_${bench}_$case]
    try {
        set output [exec tclsh [file join $::root benches deck.tcl] $bench [file join $::root tests cases $case.sp]]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc deck_lines {bench case} {
    set stream [open [file join $::root build tests deck_${bench}_$case run.sp]]
    set text [read $stream]
    close $stream
    return $text
}

test deck-supply-flat {the supply deck on flat nets: 1.25 V of VCE on the rail, 0.1 V of VCB1} -body {
    set v [run_deck supply deck_flat]
    list [near [dict get $v vce_max_v] 1.25 1e-6] [near [dict get $v vcb_q1_v] 0.1 1e-6]
} -result {1 1}

test deck-piece-guesses {pieces take their net's guess, at the deck's 3.3 V for VDD's} -body {
    run_deck supply deck_flat
    set text [deck_lines supply deck_flat]
    list [string match {*v(xdut.c1__a_12_34t5)=1.81*} $text] [string match {*v(xdut.p__label3)=1.02*} $text] \
        [string match {*v(xdut.vdd__label1)=3.3*} $text]
} -result {1 1 1}

test deck-hbt-guesses {an npn13G2's self-heating node at 4.2 K for Q2, its substrate node at 0} -body {
    run_deck supply deck_flat
    string match {*v(xdut.xq2.t)=4.2 v(xdut.xq2.s1)=0*} [deck_lines supply deck_flat]
} -result 1

test deck-no-bench {a bench without a deck fails} -body {
    run_deck nosuch deck_flat
} -returnCodes error -match glob -result {*no deck benches/nosuch.sp*}

test deck-no-netlist {a missing netlist fails} -body {
    run_deck supply no_such_case
} -returnCodes error -match glob -result {*no readable netlist*}

test deck-garbled {a netlist that ngspice cannot read fails} -body {
    run_deck supply clamp_garbled
} -returnCodes error -match glob -result {*deck: ngspice*}

cleanupTests
