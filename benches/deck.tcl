#!/usr/bin/env tclsh
# Runs one of the deck benches of hohga_core (ac, supply, ring, startup) on an extracted netlist,
# with operating-point guesses for every piece of its nets and the inner nodes of its HBTs, whose
# names change from one extraction to the next (hohga::extracted_nodesets). The figures are the
# deck's own printed lines.
#
#   tclsh benches/deck.tcl BENCH ?NETLIST?   (default $SIGNOFF_NETLIST, models from $SIGNOFF_HEADER)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

proc fail {message} {
    puts stderr "deck: $message"
    exit 1
}

lassign $argv bench netlist
if {$bench eq "" || ![file readable [file join $root benches $bench.sp]]} {
    fail "no deck benches/$bench.sp"
}
if {$netlist eq "" && [info exists env(SIGNOFF_NETLIST)]} {
    set netlist $env(SIGNOFF_NETLIST)
}
if {$netlist eq "" || [catch {open $netlist} stream]} {
    fail "no readable netlist '$netlist'"
}
set text [read $stream]
close $stream
set stream [open [file join $root benches $bench.sp]]
set body [lrange [split [read $stream] \n] 1 end]
close $stream

lassign [hohga::signoff_corner] vdd temp head

# a flat netlist names the bias cell's nets xbias_n, the schematic xbias.n
set flat [expr {![regexp -nocase -line {^\.subckt\s+hohga_bias\s} $text]}]
set nodesets [hohga::extracted_nodesets $text $vdd $temp]

set lines $head
lappend lines ".include [file normalize $netlist]"
foreach line $body {
    if {[regexp {^\.param\s+vdd\s*=} $line]} {
        continue
    }
    if {$line eq ".include nodeset.inc"} {
        lappend lines {*}$nodesets
        continue
    }
    if {$line eq ".include hbt_vce.inc"} {
        lappend lines {*}[hohga::vce_control $text]
        continue
    }
    if {$flat} {
        set line [string map {xdut.xbias. xdut.xbias_} $line]
    }
    lappend lines $line
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build deck_$bench]}]
file mkdir $folder
hohga::spiceinit $folder
set deck [file join [file normalize $folder] run.sp]
set stream [open $deck w]
puts $stream "* $bench on [file tail $netlist]"
puts $stream [join $lines \n]
close $stream

set env(SPICE_USERINIT_DIR) [file normalize $folder]
set env(OMP_NUM_THREADS) 1
set failed [catch {exec ngspice -b $deck 2> [file join $folder run.err]} log]
set stream [open [file join $folder run.log] w]
puts $stream $log
close $stream
set stream [open [file join $folder run.err]]
set errors [read $stream]
close $stream
set printed [dict create]
foreach line [split "$errors\n$log" \n] {
    if {[regexp -nocase {^\s*(error|fatal)\y|simulation.*aborted|doAnalyses:|^\s*meas\s.*failed!?\s*$} $line]} {
        fail "ngspice: [string trim $line] (see [file join $folder run.log])"
    }
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
        dict set printed $name $value
    }
}
if {$failed} {
    set said [lsearch -inline -regexp [split $log \n] "^$bench: "]
    fail "ngspice exited with an error[expr {$said eq "" ? "" : ": $said"}] (see [file join $folder run.log])"
}
if {[dict size $printed] == 0} {
    fail "the deck printed no figure"
}
dict for {name value} $printed {
    puts "$name = $value"
}
