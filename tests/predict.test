# hohga::predict: our own row read from the configuration, the rows missed at a corner, and the
# rows that a faulty netlist breaks where the clean one meets them
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

test predict-own-row {l_sized of our own configuration} -body {
    hohga::own_row [file join $root signoff hohga.toml] l_sized
} -result {min 4.75 max 5.25}

test predict-own-row-cases {a row of our own, a missing row and a row without its max} -body {
    set path [file join $root tests cases predict_rows.toml]
    list [hohga::own_row $path l_sized] [catch {hohga::own_row $path l_other} message] $message \
        [catch {hohga::own_row $path l_half} message] $message
} -result [list {min 4.5 max 5.5} 1 "[file join $root tests cases predict_rows.toml] has no \[\[spec\]\] row l_other" \
    1 "row l_half in [file join $root tests cases predict_rows.toml] has no max"]

test predict-own-row-missing-file {a configuration that does not exist fails} -body {
    hohga::own_row [file join $root tests cases no_such.toml] l_sized
} -returnCodes error -match glob -result {cannot read *}

set limits [dict create l_min 4.0 l_max 6.0 rin_min 0.01 rin_wide 0.01]
set sized [dict create min 4.75 max 5.25]
proc at {l500 args} {
    dict merge [dict create l_min_nh 4.5 l_max_nh 5.5 rin_min_ohm 10 rin_wide_ohm 20 l_500m_nh $l500] $args
}

test predict-sized-edges {l_sized at tt: 4.74 and 5.26 nH miss, 4.76 and 5.24 nH meet} -body {
    lmap l {4.74 4.76 5.24 5.26} { hohga::predict_misses [at $l] $limits $sized tt }
} -result {l_sized {} {} l_sized}

test predict-sized-tt-only {the same 5.26 nH at another corner misses nothing} -body {
    hohga::predict_misses [at 5.26] $limits $sized slow_hot
} -result {}

test predict-band-edges {L band 3.99 and 6.01 nH miss l_min and l_max} -body {
    list [hohga::predict_misses [at 5.0 l_min_nh 3.99] $limits $sized tt] \
        [hohga::predict_misses [at 5.0 l_max_nh 6.01] $limits $sized tt]
} -result {l_min l_max}

test predict-garbled {a figure that is no number fails} -body {
    hohga::predict_misses [at 5.0 rin_min_ohm nan?] $limits $sized tt
} -returnCodes error -result {no figure rin_min_ohm}

set clean [list [dict create name tt misses {}] [dict create name fast_cold misses {l_min}]]
set faulty [list [dict create name tt misses {l_sized}] [dict create name fast_cold misses {l_min}]]
test predict-breaks {only the rows that the clean netlist meets count, in either order of corners} -body {
    list [hohga::predict_breaks $faulty $clean] [hohga::predict_breaks [lreverse $faulty] [lreverse $clean]]
} -result {{{tt l_sized}} {{tt l_sized}}}

test predict-breaks-none {the clean netlist against itself breaks nothing} -body {
    hohga::predict_breaks $clean $clean
} -result {}

test predict-breaks-missing-corner {a corner that the clean run lacks fails} -body {
    hohga::predict_breaks $faulty [lrange $clean 0 0]
} -returnCodes error -result {the clean run has no corner fast_cold}

# Case 1 of the thesis: eq. 3.4 gives 4.16916 ohm, so 5 nH at 500 MHz allows Q = 15.7080/4.16916 = 3.7677
test predict-q-eq34 {the eq. 3.4 bound on Case 1 of the thesis} -body {
    lassign [hohga::q_eq34 0.342 977 4.11e-12 5e-9 5e8] rin q
    list [format %.4f $rin] [format %.4f $q]
} -result {4.1692 3.7677}

test predict-q-eq34-zero {a zero value fails} -body {
    hohga::q_eq34 0.342 0 4.11e-12 5e-9 5e8
} -returnCodes error -result {rpi1 must be above zero, not 0}

# 1.5 fF/um2 x 8.11^2 + 40 aF/um x 4 x 8.11 = 98.66 + 1.30 fF, and 2493.3 + 6.5 fF for 40.77 um
test predict-caps {Cb1 and Cb2 from their drawn sides, by hand} -body {
    set caps [hohga::netlist_caps [file join $root tests cases predict_caps.spice]]
    list [near [dict get $caps Cb1] 99.96e-15 1e-3] [near [dict get $caps Cb2] 2.4998e-12 1e-3]
} -result {1 1}

test predict-caps-missing {a netlist without Cb2 fails} -body {
    hohga::netlist_caps [file join $root tests cases corners_no_core.spice]
} -returnCodes error -match glob -result {the netlist has no Cb*}

cleanupTests
