# hohga::zin, the nodal solve of the gyrator: against the thesis eq. 2.3, against an ngspice AC run
# of the same ideal hybrid-pi circuit, and design review finding 1
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# Z of eq. 2.3 written out as the thesis gives it, with Zf the two R||C sections in series
proc eq23 {p f} {
    dict with p {}
    set s [list 0.0 [expr {2*acos(-1)*$f}]]
    set parallel {{r c s} { c/ [list $r 0.0] [c+ {1.0 0.0} [c* $s [list [expr {$r*$c}] 0.0]]] }}
    set z1 [apply $parallel $rpi1 $cpi1 $s]
    set z2 [apply $parallel $rpi2 $cpi2 $s]
    set zf [c+ [apply $parallel $rf1 $cf1 $s] [apply $parallel $rf2 $cf2 $s]]
    set top [c+ [c+ $zf $z1] [c+ $z2 [c* [list $gm1 0.0] [c* $z1 $z2]]]]
    set bottom [c+ {1.0 0.0} [c* [c* [list $gm2 0.0] $z2] [c+ {1.0 0.0} [c* $z1 [list $gm1 0.0]]]]]
    c/ $top $bottom
}

# Case 1 of the thesis with its sample-run network
set case1 [dict create gm1 0.109 gm2 0.342 rpi1 977 rpi2 373 cpi1 4.11e-12 cpi2 7.63e-12 \
    rf1 1.0767e4 cf1 3.7293e-13 rf2 9.6214e3 cf2 2.9580e-13]

test zin-eq23 {with no extras, the nodal solve is eq. 2.3 at 10 MHz, 500 MHz and 5 GHz} -body {
    lmap f {1e7 5e8 5e9} {
        set a [hohga::zin $case1 $f]
        set b [eq23 $case1 $f]
        expr {[hohga::cabs [hohga::c- $a $b]] < 1e-9*[hohga::cabs $b]}
    }
} -result {1 1 1}

test zin-case1-five-nh {the sample-run network gives close to its 5 nH at 100 MHz (the eq. 2.6 terms are small here)} -body {
    set l [dict get [hohga::lrq $case1 1e8] l]
    expr {$l > 4.6e-9 && $l < 5.4e-9}
} -result 1

# Every extra non-zero: the same circuit as VCCS, R and C elements in an ngspice AC run
set full [dict create gm1 0.0125 gm2 0.1 rpi1 20e3 rpi2 2.5e3 cpi1 30e-15 cpi2 200e-15 \
    rf1 9.6e3 cf1 0.37e-12 rf2 9.1e3 cf2 0.30e-12 re1 7.0 re2 0.7 rb1 50 rb2 5 cmu1 5e-15 cmu2 30e-15 \
    cb1 0.2e-12 cb2 2.2e-12 rcb1 2.0 rcb2 1.0 cgp 0.25e-12 cgn1 10e-15 cgb1 5e-15 rs 220]

proc ideal_deck {p frequencies} {
    dict with p {}
    set deck [list "* ideal hybrid-pi gyrator for the zin test" \
        "iin 0 p dc 0 ac 1" \
        "rf1 p n1 $rf1" "cf1 p n1 $cf1" "rf2 n1 s $rf2" "cf2 n1 s $cf2" "rs s b1 $rs" \
        "cb1 b1 x1 $cb1" "rcb1 x1 b2 $rcb1" "cb2 b2 x2 $cb2" "rcb2 x2 0 $rcb2" \
        "cgp p 0 $cgp" "cgn1 n1 0 $cgn1" "cgb1 b1 0 $cgb1" \
        "rb1 b1 b1i $rb1" "re1 e1i b2 $re1" "rpi1 b1i e1i $rpi1" "cpi1 b1i e1i $cpi1" "cmu1 b1i 0 $cmu1" \
        "g1 0 e1i b1i e1i $gm1" \
        "rb2 b2 b2i $rb2" "re2 e2i 0 $re2" "rpi2 b2i e2i $rpi2" "cpi2 b2i e2i $cpi2" "cmu2 b2i p $cmu2" \
        "g2 p e2i b2i e2i $gm2" \
        ".control"]
    foreach f $frequencies {
        lappend deck "ac lin 1 $f $f" "let zr = real(v(p))" "let zi = imag(v(p))" "echo \"ideal $f\"" "print zr" "print zi"
    }
    lappend deck ".endc" ".end"
    join $deck \n
}

test zin-ngspice {every extra in: the nodal solve within 1% of ngspice at 500 MHz and 3 GHz} -body {
    set folder [file join $root build tests zin_ideal]
    file delete -force $folder
    hohga::spiceinit $folder
    set log [hohga::ngspice $folder [ideal_deck $full {5e8 3e9}]]
    set spice {}
    foreach line [split $log \n] {
        if {[regexp {^z([ri])\s*=\s*(\S+)} [string trim $line] -> part value]} {
            lappend spice $value
        }
    }
    if {[llength $spice] != 4} {
        error "ngspice printed [llength $spice] values, not 4"
    }
    set result {}
    foreach f {5e8 3e9} {re im} $spice {
        set z [hohga::zin $full $f]
        lappend result [expr {[hohga::cabs [hohga::c- $z [list $re $im]]] < 0.01*hypot($re, $im)}]
    }
    return $result
} -result {1 1}

test zin-extras-move {each extra moves Z at 500 MHz (none is dropped)} -body {
    set base [hohga::zin $full 5e8]
    set moved {}
    foreach key {re1 re2 rb1 rb2 cmu1 cmu2 cb1 cb2 rcb1 rcb2 cgp cgn1 cgb1 rs} {
        set z [hohga::zin [dict replace $full $key [expr {[dict get $full $key]*1.5}]] 5e8]
        if {[hohga::cabs [hohga::c- $z $base]] > 1e-6*[hohga::cabs $base]} {
            lappend moved $key
        }
    }
    set moved
} -result {re1 re2 rb1 rb2 cmu1 cmu2 cb1 cb2 rcb1 rcb2 cgp cgn1 cgb1 rs}

# Design review finding 1: at tt with IC1 = 0.25 mA (gm1 6.8 mS, Rpi1 106 kohm after re), Cb1 0.3 pF
# and Cb2 8 pF, the closed form for 5 nH gives about 26.7 kohm, 1.21 pF, 26.8 kohm and 2.82 pF, and
# the exact eq. 2.3 gives 21.1, 21.6 and 23.0 nH at 0.1, 0.5 and 1 GHz. The finding does not print
# Q2's values or Cpi1; gm2 0.0759 S, Rpi2 9580 ohm, C2 = Cpi2 + Cb2 of 8.04 pF and C1 = Cpi1 + Cb1
# of 0.305 pF reproduce its network. Rin = 13.2595 ohm lies between the bounds and gives Rf1 = 26.7 kohm;
# the network moves fast with Rin here (Rf2 by 1.7% for 0.5 mohm), so Rin is given to five digits.
test zin-finding1 {the closed form asked for 5 nH, the exact eq. 2.3 gives about 21 nH} -body {
    set hp {0.0068 0.0759 106e3 9580 0.305e-12 8.04e-12}
    lassign [hohga::bounds {*}$hp 5e-9] low high
    set network [hohga::feedback {*}$hp 5e-9 13.2595]
    set p [dict create gm1 0.0068 gm2 0.0759 rpi1 106e3 rpi2 9580 cpi1 0.305e-12 cpi2 8.04e-12]
    foreach key {rf1 cf1 rf2 cf2} {
        dict set p $key [dict get $network $key]
    }
    set checks [list [expr {$low < 13.2595 && 13.2595 < $high}]]
    foreach key {rf1 cf1 rf2 cf2} expected {26.7e3 1.21e-12 26.8e3 2.82e-12} {
        lappend checks [near [dict get $network $key] $expected 0.02]
    }
    foreach f {1e8 5e8 1e9} expected {21.1e-9 21.6e-9 23.0e-9} {
        lappend checks [near [dict get [hohga::lrq $p $f] l] $expected 0.01]
    }
    return $checks
} -result {1 1 1 1 1 1 1 1}

test zin-unknown-key {an unknown circuit value is an error} -body {
    hohga::zin [dict replace $case1 cpi3 1e-12] 5e8
} -returnCodes error -result {unknown circuit value 'cpi3'}

test zin-missing-key {a missing network value is an error} -body {
    hohga::zin [dict remove $case1 cf2] 5e8
} -returnCodes error -result {the circuit needs a value for cf2}

test zin-negative-extra {a negative extra is an error} -body {
    hohga::zin [dict replace $case1 re1 -1] 5e8
} -returnCodes error -result {re1 must be a number of zero or more, not '-1'}

test zin-garbled-extra {a garbled extra is an error} -body {
    hohga::zin [dict replace $case1 cgp 0.2pf] 5e8
} -returnCodes error -result {cgp must be a number of zero or more, not '0.2pf'}

test zin-zero-frequency {a zero frequency is an error} -body {
    hohga::zin $case1 0
} -returnCodes error -result {f must be above zero, not 0}

cleanupTests
