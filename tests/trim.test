# hohga::trim: the code that meets the AC rows of the limits file, Q first, then L nearest 5 nH,
# the lower code on a tie, and the best margin when none qualifies
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set limits [hohga::trim_limits [file join $root signoff hohga.limits.toml]]
set table [hohga::trim_table [file join $root tests cases trim_codes.txt]]

proc code {args} {
    dict merge [dict create code 0 l_min_nh 4.5 l_max_nh 5.5 l_500m_nh 5.0 q_500m 1.0 rin_min_ohm 10 rin_wide_ohm 5] $args
}
proc picked {rows} { dict get [hohga::trim $rows $::limits] code }

test trim-limits {the AC rows of the specification's limits file} -body {
    set limits
} -result {l_min 4.0 l_max 6.0 rin_min 0.01 rin_wide 0.01 q_500m 4.0}

test trim-nearest {L at 500 MHz nearest 5 nH among the qualifying codes, in both orders} -body {
    list [picked $table] [picked [lreverse $table]]
} -result {2 2}

test trim-tie {equal distance from 5 nH goes to the lower code, in both orders} -body {
    set rows [list [code code 7 l_500m_nh 5.25] [code code 3 l_500m_nh 4.75]]
    list [picked $rows] [picked [lreverse $rows]]
} -result {3 3}

test trim-q-first {a code that meets q_500m beats a nearer one that does not, in both orders} -body {
    set rows [list [code code 4 l_500m_nh 5.0 q_500m 3.9] [code code 9 l_500m_nh 5.4 q_500m 4.1]]
    list [picked $rows] [picked [lreverse $rows]]
} -result {9 9}

# design review finding 8: code 20 has Re(Z) of 6 mohm at its minimum, code 19 0.12 ohm
test trim-finding8 {Re(Z) under 0.01 ohm disqualifies the code nearer 5 nH} -body {
    picked [list [code code 20 l_500m_nh 5.01 rin_min_ohm 0.006] [code code 19 l_500m_nh 5.06 rin_min_ohm 0.12]]
} -result 19

test trim-edges {each row just inside and just past its limit} -body {
    list [dict get [hohga::trim [list [code l_min_nh 4.0]] $limits] qualified] \
        [dict get [hohga::trim [list [code l_min_nh 3.999]] $limits] qualified] \
        [dict get [hohga::trim [list [code l_max_nh 6.0]] $limits] qualified] \
        [dict get [hohga::trim [list [code l_max_nh 6.001]] $limits] qualified] \
        [dict get [hohga::trim [list [code rin_min_ohm 0.01]] $limits] qualified] \
        [dict get [hohga::trim [list [code rin_min_ohm 0.0099]] $limits] qualified] \
        [dict get [hohga::trim [list [code rin_wide_ohm 0.0099]] $limits] qualified] \
        [dict get [hohga::trim [list [code q_500m 4.0]] $limits] meets_q] \
        [dict get [hohga::trim [list [code q_500m 3.999]] $limits] meets_q]
} -result {1 0 1 0 1 0 0 1 0}

test trim-none {no code qualifies: the largest worst-row margin, flagged, in both orders} -body {
    # code 1 misses l_min by 10%, code 2 misses l_max by 5%
    set rows [list [code code 1 l_min_nh 3.6] [code code 2 l_max_nh 6.3]]
    set pick [hohga::trim $rows $limits]
    list [dict get $pick code] [dict get $pick qualified] [picked [lreverse $rows]]
} -result {2 0 2}

test trim-limits-file {the limits come from the file it is given} -body {
    set own [hohga::trim_limits [file join $root tests cases trim_limits.toml]]
    list [dict get $own l_min] [picked $table] [dict get [hohga::trim $table $own] code]
} -result {4.8 2 1}

test trim-garbled {a figure that is no number fails} -body {
    hohga::trim_table [file join $root tests cases trim_garbled.txt]
} -returnCodes error -match glob -result {*l_500m_nh is not a number*}

test trim-missing-column {a table without q_500m fails} -body {
    hohga::trim_table [file join $root tests cases trim_no_q.txt]
} -returnCodes error -match glob -result {*has no column q_500m}

test trim-duplicate {a code twice fails} -body {
    hohga::trim_table [file join $root tests cases trim_twice.txt]
} -returnCodes error -match glob -result {*code 3 appears twice}

test trim-no-file {a table that does not exist fails} -body {
    hohga::trim_table [file join $root tests cases no_such.txt]
} -returnCodes error -match glob -result {cannot read the code table*}

test trim-cli {bin/hohga trim prints the code and says when no qualifying code meets Q} -body {
    lassign [hohga_cli [list trim [file join $root tests cases trim_codes.txt]]] status out
    list $status [dict get [figures $out] code] [string match "*no qualifying code meets q_500m*" $out]
} -result {0 2 1}

cleanupTests
