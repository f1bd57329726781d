# hohga::dac_figures and hohga::dac_table against hand-worked current tables
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# I(k) = k uA, with every code from 16 up raised by extra uA
proc stepped {extra} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        lappend currents [expr {($code + ($code >= 16 ? $extra : 0))*1e-6}]
    }
    return $currents
}

proc rounded {figures} {
    dict map {key value} $figures {format %.6g $value}
}

# Half a microampere on the MSB: the LSB is 31.5/31 = 1.016129 uA, the 15 to 16 step of 1.5 uA is
# 1.5*31/31.5 - 1 = 0.476190 LSB of DNL, every other step 31/31.5 - 1 = -0.015873, and the INL
# is 15*31/31.5 - 15 = -0.238095 at code 15 and 16.5*31/31.5 - 16 = +0.238095 at code 16
test dac-hand-table {the MSB half a microampere heavy, worked out on paper} -body {
    rounded [hohga::dac_figures [stepped 0.5]]
} -result {lsb 1.01613e-06 span 3.15e-05 dnl 0.47619 dnl_code 15 inl 0.238095 monotonic 1}

# DNL = (1 + x)*31/(31 + x) - 1 is 0.501 at x = 15.531/29.499 = 0.52649 and 0.499 at x = 0.52436
test dac-past-limit {a 15 to 16 step just past 0.5 LSB reads past it} -body {
    format %.4f [dict get [hohga::dac_figures [stepped 0.52649]] dnl]
} -result 0.5010

test dac-under-limit {a 15 to 16 step just under 0.5 LSB reads under it} -body {
    format %.4f [dict get [hohga::dac_figures [stepped 0.52436]] dnl]
} -result 0.4990

# 1.2 uA short on the MSB: the 15 to 16 step is -0.2 uA, a DNL of -0.2*31/29.8 - 1 = -1.208054
test dac-backwards {a step that goes backwards is no longer monotonic} -body {
    set figures [hohga::dac_figures [stepped -1.2]]
    list [format %.6f [dict get $figures dnl]] [dict get $figures dnl_code] [dict get $figures monotonic]
} -result {1.208054 15 0}

# steps 4 to 5 and 20 to 21 are 1.3 and 1.4 uA, every other 1 uA; then the same with the larger
# one first. LSB = 31.7/31, and the worst DNL is 1.4*31/31.7 - 1 = 0.369085 at whichever step holds it
proc two_steps {first second} {
    set currents {0.0}
    set level 0.0
    for {set code 1} {$code < 32} {incr code} {
        set step [expr {$code == 5 ? $first : ($code == 21 ? $second : 1.0)}]
        set level [expr {$level + $step}]
        lappend currents [expr {$level*1e-6}]
    }
    return $currents
}

test dac-worst-later {the larger of two wide steps comes second} -body {
    set figures [hohga::dac_figures [two_steps 1.3 1.4]]
    list [format %.6f [dict get $figures dnl]] [dict get $figures dnl_code]
} -result {0.369085 20}

test dac-worst-earlier {the larger of two wide steps comes first} -body {
    set figures [hohga::dac_figures [two_steps 1.4 1.3]]
    list [format %.6f [dict get $figures dnl]] [dict get $figures dnl_code]
} -result {0.369085 4}

# a narrow step of 0.5 uA against a wide one of 1.4 uA: |0.5*31/30.9 - 1| = 0.498382 outweighs
# 1.4*31/30.9 - 1 = 0.404531, in either order
test dac-narrow-against-wide {a narrow step outweighs a smaller widening, in both orders} -body {
    set early [hohga::dac_figures [two_steps 0.5 1.4]]
    set late [hohga::dac_figures [two_steps 1.4 0.5]]
    list [format %.6f [dict get $early dnl]] [dict get $early dnl_code] \
        [format %.6f [dict get $late dnl]] [dict get $late dnl_code]
} -result {0.498382 4 0.498382 20}

test dac-missing-code {31 currents are refused} -body {
    hohga::dac_figures [lrange [stepped 0] 0 30]
} -returnCodes error -result {dac: 32 currents needed, one per code, got 31}

test dac-garbled {a current that is no number is refused} -body {
    hohga::dac_figures [lreplace [stepped 0] 7 7 1.0e-5x]
} -returnCodes error -result {dac: current "1.0e-5x" is no number}

test dac-flat {a table that does not rise from code 0 to 31 is refused} -body {
    hohga::dac_figures [lreverse [stepped 0]]
} -returnCodes error -match glob -result {dac: the current at code 31 is not above that at code 0*}

# settling: the half-hold currents of a 1 uA a code ramp with code 9 off by 0.0499 and 0.0501 LSB,
# either side of the 0.05 LSB that benches/dac.tcl allows
proc offset_at_nine {lsb_fraction} {
    set settled [stepped 0]
    set half [lreplace $settled 9 9 [expr {[lindex $settled 9] - $lsb_fraction*1e-6}]]
    format %.4f [hohga::dac_settling $settled $half]
}

test dac-settling-under {0.0499 LSB of movement reads as such} -body {
    offset_at_nine 0.0499
} -result 0.0499

test dac-settling-past {0.0501 LSB of movement, either sign} -body {
    list [offset_at_nine 0.0501] [offset_at_nine -0.0501]
} -result {0.0501 0.0501}

test dac-settling-short {31 half-hold currents are refused} -body {
    hohga::dac_settling [stepped 0] [lrange [stepped 0] 1 end]
} -returnCodes error -result {dac: 32 currents needed halfway through the holds, got 31}

test dac-settling-garbled {a garbled half-hold current is refused} -body {
    hohga::dac_settling [stepped 0] [lreplace [stepped 0] 4 4 x]
} -returnCodes error -result {dac: current "x" is no number}

# the wrdata table
test dac-table-read {columns by name, in code order} -body {
    set table [hohga::dac_table [file join $root tests cases dac_table_good.txt] {ic2 ic1}]
    list [llength [dict get $table ic2]] [format %g [lindex [dict get $table ic2] 3]] \
        [format %g [lindex [dict get $table ic1] 31]]
} -result {32 3e-05 0.000372}

test dac-table-missing-code {a table with code 17 left out is refused} -body {
    hohga::dac_table [file join $root tests cases dac_table_missing_code.txt] {ic2 ic1}
} -returnCodes error -result {dac: line 20 is for code 18, not 17}

test dac-table-short {a table that stops at code 30 is refused} -body {
    hohga::dac_table [file join $root tests cases dac_table_short.txt] {ic2 ic1}
} -returnCodes error -result {dac: the table holds 31 codes, not 32}

test dac-table-garbled {a garbled number is refused} -body {
    hohga::dac_table [file join $root tests cases dac_table_garbled.txt] {ic2 ic1}
} -returnCodes error -result {dac: "1.2O000000e-04" on line 15 is no number}

test dac-table-no-column {a table without the IC1 column is refused} -body {
    hohga::dac_table [file join $root tests cases dac_table_no_ic1.txt] {ic2 ic1}
} -returnCodes error -result {dac: the table has no column ic1}

test dac-table-none {no table at all is refused} -body {
    hohga::dac_table [file join $root tests cases dac_table_absent.txt] {ic2 ic1}
} -returnCodes error -match glob -result {dac: no table at *}

cleanupTests
