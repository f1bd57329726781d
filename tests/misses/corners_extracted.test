# Listed miss: on the rc-extracted core, the IC1 that gives 5.0 nH at 500 MHz must leave every
# point of the corner table inside the L band and rin rows. With hohga_bias in the core (table of
# commit 7c1a3fb), Re(Z) falls below zero at slow_hot (IC1 0.87 mA), tt_hot (0.56 mA) and the hot
# crossings of a fast HBT with slow resistors and capacitors (0.52 mA). The page is
# doc/corners.rst, written by make corners.
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [info script]]] lib.tcl]

test miss-corners-extracted {every point of the corner table meets its rows} -body {
    set stream [open [file join $root doc corners.rst]]
    set text [read $stream]
    close $stream
    set missed {}
    # rows of the main table: a point and its fifteen cells, the misses last
    foreach {-> point cells} [regexp -all -inline -line {^   \* - (\w+)\n((?:     - .*\n)+)} $text] {
        set cells [split [string trim $cells] \n]
        if {$point eq "point" || [llength $cells] != 15} {
            continue
        }
        if {[string trim [lindex $cells end]] ne "- ok"} {
            lappend missed $point
        }
    }
    if {![llength [regexp -all -inline -line {^   \* - tt$} $text]]} {
        error "no row tt in the corner table"
    }
    return $missed
} -result {}

cleanupTests
