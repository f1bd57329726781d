#!/usr/bin/env tclsh
# IC1 law study for the bias cell: a delta-VBE cell (one unit npn13G2 against eight in parallel,
# a PMOS mirror, the resistor of its kind in the emitter of the eight) over temperature at tt and
# over the resistor corners. It prints the delta-VBE current, the unit's VBE and the resistor,
# and from them two laws: I = dVBE/R, and I = IBIAS dVBE/(VBE - k dVBE) with VBE of a unit device
# at IBIAS, in which R cancels.
#
#   tclsh benches/bias_study.tcl ?rhigh|rppd|rsil?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

set kind [expr {[llength $argv] ? [lindex $argv 0] : "rhigh"}]
set resistors {rhigh {w=0.5e-6 l=4e-6} rppd {w=0.5e-6 l=22e-6} rsil {w=0.5e-6 l=800e-6}}
if {![dict exists $resistors $kind]} {
    puts stderr "bias_study: no resistor kind $kind"
    exit 1
}

# the cell, with nodesets for its live state; Q8 is eight unit devices in parallel, and a unit
# npn at the 20 uA of IBIAS gives the VBE of the second law, free of the resistor
set cell [list ".subckt dvbe VDD VSS" \
    "xm1 b b VDD VDD sg13_hv_pmos w=8u l=4u ng=2 m=1" "xm2 a b VDD VDD sg13_hv_pmos w=8u l=4u ng=2 m=1" \
    "xq1 a a VSS VSS npn13G2 Nx=1"]
foreach k {1 2 3 4 5 6 7 8} {
    lappend cell "xq8_$k b a e VSS npn13G2 Nx=1"
}
lappend cell "xr e VSS VSS $kind [dict get $resistors $kind] m=1 b=0" \
    "ibias VDD d dc 20u" "xqd d d VSS VSS npn13G2 Nx=1" ".ends"

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set rows {}
foreach {res temps} {typ {-40 -10 27 55 85} wcs {27} bcs {27}} {
    foreach temp $temps {
        set folder [file join $root build bias_study $kind ${res}_$temp]
        file delete -force $folder
        hohga::spiceinit $folder
        set deck [list "* delta-VBE cell, $kind, res_$res, $temp C" \
            ".lib [file join $kit cornerHBT.lib] hbt_typ" ".lib [file join $kit cornerMOShv.lib] mos_tt" \
            ".lib [file join $kit cornerRES.lib] res_$res" {*}$cell ".temp $temp" \
            "vdd vdd 0 3.3" "xc vdd 0 dvbe" ".nodeset v(xc.a)=0.8 v(xc.b)=2.2 v(xc.e)=0.05" \
            ".control" "op" "let vbe = v(xc.d)" "let dvbe = v(xc.e)" "let icell = @q.xc.xq1.qnpn13g2\[ic\]" \
            "print vbe dvbe icell > [file join [file normalize $folder] op.txt]" ".endc" ".end"]
        hohga::ngspice $folder [join $deck \n]
        set values [hohga::run_figures $folder op.txt]
        foreach name {vbe dvbe icell} {
            if {![dict exists $values $name]} {
                error "the run in $folder printed no $name"
            }
        }
        set vbe [dict get $values vbe]
        set ve [dict get $values dvbe]
        set current [dict get $values icell]
        lappend rows [list $res $temp $vbe $ve $current]
    }
}

# dVBE is the voltage across R. k is scanned for the smallest worst error against T^2.30 over the
# tt points, each law scaled to its best fit (the error is then split evenly above and below).
proc law {vbe dvbe k} { expr {$dvbe/($vbe - $k*$dvbe)} }
proc worst {points k} {
    set ratios [lmap p $points {
        lassign $p temp vbe dvbe
        expr {[law $vbe $dvbe $k]/pow(($temp + 273.15)/300.15, 2.30)}
    }]
    set high [tcl::mathfunc::max {*}$ratios]
    set low [tcl::mathfunc::min {*}$ratios]
    expr {($high - $low)/($high + $low)}
}
set typical [lmap row $rows { if {[lindex $row 0] ne "typ"} continue; list [lindex $row 1] [lindex $row 2] [lindex $row 3] }]
set best 0.0
set error Inf
for {set step 0} {$step <= 600} {incr step} {
    set trial [expr {$step*0.01}]
    if {[lindex [lindex $typical end] 1] - $trial*[lindex [lindex $typical end] 2] <= 0} {
        break
    }
    set e [worst $typical $trial]
    if {$e < $error} {
        set error $e
        set best $trial
    }
}
set k $best
set reference [lindex $rows 2]
puts [format "kind %s, k = %.2f: worst error against T^2.30 from -40 to 85 C %.2f%%" $kind $k [expr {100*$error}]]
foreach row $rows {
    lassign $row res temp vbe dvbe current
    set t [expr {$temp + 273.15}]
    set fit [expr {pow($t/300.15, 2.30)}]
    set plain [expr {$current/[lindex $reference 4]}]
    set cancelled [expr {[law $vbe $dvbe $k]/[law [lindex $reference 2] [lindex $reference 3] $k]}]
    puts [format "res_%s %4g C  VBE %.4f V  dVBE %.2f mV  I(dVBE/R) %.3f uA  dVBE/R rel %.4f  cancelled rel %.4f  T^2.30 %.4f" \
        $res $temp $vbe [expr {$dvbe*1e3}] [expr {$current*1e6}] $plain $cancelled $fit]
}
