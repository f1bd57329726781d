#!/usr/bin/env tclsh
# Attempts 2 and 3 of the Q study: the core's schematic with Q1's emitter sink replaced by a
# negative conductance at B2, judged at the five corners with IC1 searched for 5.0 nH at 500 MHz.
# Each circuit lives only in a copy of the netlist written under build/q_study; the search adds an
# ideal current di to the IC1 reference and to C1's feed, as bin/hohga corners does.
#
#   tclsh benches/q_study.tcl ?attempt ...?     (attempts: flat a2_6 a2_12 a2_24 a3_24 a3_48 a3_96)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

# IC1 from a PMOS mirror of IBIAS into a diode npn with a beta helper; Qb, Q1's emitter sink,
# mirrors it through an equal base resistor, and Qs inverts v(B2) over RL (rsil) into Qb's base
# through Cc. With rser, the drive reaches Qb's base through a series resistor that band-limits it.
proc negative_sink {rl rser} {
    set fingers 21
    set bias [format %.4g [expr {50000/260.0*0.5e-6}]]
    set side [format %.3g [expr {sqrt(3.2e-12/1.5e-3)}]]
    set lines [list "XM_r1 VBD IBIAS VDD VDD sg13_hv_pmos w=[expr {4*$fingers}]u l=1u ng=$fingers m=1" \
        "I_search VDD VBD dc {di}" "I_feed VDD C1 dc {di}" \
        "XQd VBD VBDB VSS VSS npn13G2 Nx=1" "XQh VDD VBD VB VSS npn13G2 Nx=1" \
        "XRbd VB VBDB VSS rppd w=0.5e-6 l=$bias m=1 b=0" "XRbb VB VBB VSS rppd w=0.5e-6 l=$bias m=1 b=0" \
        "XQb B2 VBB VSS VSS npn13G2 Nx=1" "XQs INV B2 VSS VSS npn13G2 Nx=1" \
        "XRl VDD INV VSS rsil w=10e-6 l=[format %.4g [expr {($rl - 0.9)*10.02/7.0*1e-6}]] m=1 b=0"]
    if {$rser > 0} {
        lappend lines "XRser VBBX VBB VSS rppd w=0.5e-6 l=[format %.4g [expr {$rser/260.0*0.5e-6}]] m=1 b=0" \
            "XCc INV VBBX cap_cmim w=$side l=$side m=1"
    } else {
        lappend lines "XCc INV VBB cap_cmim w=$side l=$side m=1"
    }
    return $lines
}

proc copy_netlist {text lines path} {
    if {![regexp -line {^XM_e1 .*$} $text]} {
        error "the netlist has no XM_e1 to replace"
    }
    set stream [open $path w]
    puts $stream [regsub -line {^XM_e1 .*$} $text [join $lines \n]]
    close $stream
}

set attempts [dict create \
    flat {} a2_6 {6 0} a2_12 {12 0} a2_24 {24 0} a3_24 {24 10000} a3_48 {48 20000} a3_96 {96 20000}]
set chosen [expr {[llength $argv] ? $argv : [dict keys $attempts]}]

set stream [open [file join $root build netlist hohga_core.spice]]
set text [read $stream]
close $stream
set setup [hohga::corner_limits [file join $root signoff hohga.limits.toml]]

foreach name $chosen {
    if {![dict exists $attempts $name]} {
        puts stderr "q_study: no attempt $name"
        exit 1
    }
    set folder [file join $root build q_study $name]
    file delete -force $folder
    file mkdir $folder
    if {$name eq "flat"} {
        set copy [hohga::search_copy [file join $root build netlist hohga_core.spice] [file join $folder search.spice]]
    } else {
        set copy [file join $folder search.spice]
        copy_netlist $text [negative_sink {*}[dict get $attempts $name]] $copy
    }
    set ::hohga::corner_starts {}
    foreach point [dict get $setup corners] {
        set corner [dict get $point name]
        if {[catch {hohga::corner_point $copy $point 5.0 [file join $folder $corner] 12} row]} {
            puts [format "%-6s %-10s failed: %s" $name $corner [string range $row 0 100]]
            continue
        }
        puts [format "%-6s %-10s found %d IC1 %.3f mA L %.2f to %.2f nH Q %.2f rin_min %.2f rin_wide %.2f" \
            $name $corner [dict get $row found] [expr {[dict get $row ic1]*1e3}] [dict get $row l_min_nh] \
            [dict get $row l_max_nh] [dict get $row q_500m] [dict get $row rin_min_ohm] [dict get $row rin_wide_ohm]]
    }
}
