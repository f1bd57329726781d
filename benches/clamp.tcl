#!/usr/bin/env tclsh
# hohga clamp: the impedance that C1 presents from 100 MHz to 2 GHz, with a 1 A AC probe added to
# C1 inside the core and the port left open at DC. The sweep's grid misses 2 GHz, so both edges
# are read by interpolation and joined to the window's greatest value.
#
#   tclsh benches/clamp.tcl ?NETLIST?      (default $SIGNOFF_NETLIST, models from $SIGNOFF_HEADER)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

proc fail {message} {
    puts stderr "clamp: $message"
    exit 1
}

# the netlist with the probe before the .ends of hohga_core
proc probed {text} {
    set lines {}
    set inside 0
    set probed 0
    set net 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+hohga_core\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend lines "Iclamp_probe 0 C1 dc 0 ac 1"
            set inside 0
            set probed 1
        } elseif {$inside && [regexp -nocase {\sC1(\s|$)} $line]} {
            set net 1
        }
        lappend lines $line
    }
    if {!$probed || !$net} {
        error "no hohga_core with a net C1"
    }
    join $lines \n
}

set netlist [expr {$argc ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]}]
if {$netlist eq "" || [catch {open $netlist} stream]} {
    fail "no readable netlist '$netlist'"
}
set text [read $stream]
close $stream
if {[catch {probed $text} text]} {
    fail "$text in $netlist"
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build clamp]}]
file mkdir $folder
set copy [file join $folder probed.spice]
set stream [open $copy w]
puts $stream $text
close $stream

lassign [hohga::signoff_corner] vdd temp head
hohga::spiceinit $folder
set out [file join [file normalize $folder] clamp.txt]
set deck [list "* C1 impedance" {*}$head ".include [file normalize $copy]" ".param vdd=$vdd" "vdd vdd 0 $vdd" "ibias ibias 0 20u" "xdut p vdd 0 ibias hohga_core" {*}[hohga::extracted_nodesets $text $vdd $temp] \
    ".control" "ac dec 40 1e8 2e9" "let z = abs(v(xdut.c1))" \
    "meas ac zc1_window_max max z from=1e8 to=2e9" "meas ac zc1_100m_ohm find z at=1e8" "meas ac zc1_2g_ohm find z at=2e9" \
    "let zc1_max_ohm = max(zc1_window_max, max(zc1_100m_ohm, zc1_2g_ohm))" \
    "print zc1_max_ohm zc1_100m_ohm > $out" ".endc" ".end"]
if {[catch {hohga::ngspice $folder [join $deck \n]} message]} {
    fail $message
}
if {[catch {hohga::run_figures $folder clamp.txt} values]} {
    fail $values
}
foreach key {zc1_max_ohm zc1_100m_ohm} {
    if {![dict exists $values $key]} {
        fail "the run printed no $key"
    }
    puts [format "%s = %.4g" $key [dict get $values $key]]
}
