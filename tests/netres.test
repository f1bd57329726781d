# hohga::netres against hand-worked networks and against an ngspice operating point
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]
lappend auto_path [file join $root tcl]
package require hohga

proc case {name} { file join $::root tests cases $name.sp }

test netres-bridge {the unbalanced bridge is 7/5 ohm} -body {
    near [hohga::netres [case netres_bridge] a b] 1.4 1e-9
} -result 1

test netres-bridge-reversed {the same from the other end} -body {
    near [hohga::netres [case netres_bridge] b a] 1.4 1e-9
} -result 1

test netres-chain {a zero-ohm joint, a dead end, a suffix and a continuation line} -body {
    near [hohga::netres [case netres_chain] a b] 3000 1e-9
} -result 1

# the same bridge with 1 A forced through it in ngspice
test netres-ngspice {the bridge agrees with an ngspice operating point} -body {
    set folder [file join $root build tests netres_ngspice]
    file delete -force $folder
    file mkdir $folder
    set deck [open [file join $folder deck.sp] w]
    puts $deck "* bridge with 1 A from b to a\n.include [case netres_bridge]\nvb b 0 0\nib b a 1\n.control\nop\nprint v(a)\n.endc\n.end"
    close $deck
    set ::env(OMP_NUM_THREADS) 1
    set log [exec ngspice -b [file join $folder deck.sp] 2>@1]
    regexp {v\(a\)\s*=\s*(\S+)} $log -> volts
    near [hohga::netres [case netres_bridge] a b] $volts 1e-6
} -result 1

test netres-missing-node {a node that no resistor touches} -body {
    hohga::netres [case netres_bridge] a z
} -returnCodes error -result {no resistor touches node z}

test netres-apart {two nodes with no resistive path} -body {
    hohga::netres [case netres_apart] a c
} -returnCodes error -result {no resistive path between the two nodes}

test netres-same {the same node twice} -body {
    hohga::netres [case netres_bridge] a a
} -returnCodes error -result {the two nodes are the same: a}

test netres-garbled {a value that is no number} -body {
    hohga::netres [case netres_garbled] a b
} -returnCodes error -result {not a number: '1x5'}

test netres-parameter {a value given as an expression} -body {
    hohga::netres [case netres_param] a b
} -returnCodes error -match glob -result {resistor R1 has no plain value*}

test netres-negative {a negative resistor} -body {
    hohga::netres [case netres_negative] a b
} -returnCodes error -match glob -result {resistor R1 is negative*}

test netres-no-file {a netlist that is not there} -body {
    hohga::netres [case no_such_netlist] a b
} -returnCodes error -match glob -result {couldn't open*}

test netres-command {bin/hohga netres prints the figure} -body {
    exec tclsh [file join $root bin hohga] netres [case netres_bridge] a b
} -result {r_ohm = 1.4}

test netres-command-error {bin/hohga netres exits non-zero on a missing node} -body {
    exec tclsh [file join $root bin hohga] netres [case netres_bridge] a z
} -returnCodes error -match glob -result {*no resistor touches node z*}

cleanupTests
