#!/usr/bin/env tclsh
# hohga loop: wire resistance in series with Cb2 and Cb1 in the extracted core. Each is the B2
# (or B1) wire from the HBTs' node to the capacitor's top plate plus the wire from its bottom
# plate back to the node of the other side. Magic attaches the npn13G2 terminals at the net's root
# node, and the VSS label sits on Q2's emitter, so for Cb2 that is the path back to Q2's emitter.
#
#   tclsh benches/loop.tcl ?NETLIST?      (default $SIGNOFF_NETLIST)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

proc net_of {node} {
    string tolower [lindex [split [string map {__ \x00} $node] \x00] 0]
}

# the first and second node of the one cap_cmim between the two nets
proc plates {netlist top bottom} {
    set stream [open $netlist]
    set lines [split [read $stream] \n]
    close $stream
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact -nocase $words cap_cmim] != 3 || ![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        lassign $words name first second
        if {[net_of $first] eq $top && [net_of $second] eq $bottom} {
            lappend found [list $first $second]
        }
    }
    if {[llength $found] != 1} {
        error "expected one cap_cmim from $top to $bottom in $netlist, found [llength $found]"
    }
    lindex $found 0
}

# the root node of a net, whatever its case in the netlist
proc root_node {netlist net} {
    foreach element [hohga::resistors $netlist] {
        foreach node [lrange $element 0 1] {
            if {[string equal -nocase $node $net]} {
                return $node
            }
        }
    }
    error "no node $net in $netlist"
}

# wire from the top net's root to the top plate, and from the bottom plate to the bottom net's root
proc loop {netlist top bottom} {
    lassign [plates $netlist $top $bottom] first second
    list [hohga::netres $netlist [root_node $netlist $top] $first] [hohga::netres $netlist $second [root_node $netlist $bottom]]
}

set netlist [expr {$argc ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]}]
if {$netlist eq "" || ![file readable $netlist]} {
    puts stderr "loop: no readable netlist '$netlist'"
    exit 1
}
if {[catch {
    lassign [loop $netlist b2 vss] cb2_top cb2_bottom
    lassign [loop $netlist b1 b2] cb1_top cb1_bottom
} message]} {
    puts stderr "loop: $message"
    exit 1
}
foreach {name value} [list cb2_top_ohm $cb2_top cb2_bottom_ohm $cb2_bottom cb2_loop_ohm [expr {$cb2_top + $cb2_bottom}] \
                          cb1_top_ohm $cb1_top cb1_bottom_ohm $cb1_bottom cb1_loop_ohm [expr {$cb1_top + $cb1_bottom}]] {
    puts [format "%s = %.6g" $name $value]
}
