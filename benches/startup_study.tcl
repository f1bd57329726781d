#!/usr/bin/env tclsh
# Attempts at a power-up hold for the core: each adds its devices to a copy of the schematic
# netlist under build/startup_study and runs the startup and late decks through benches/deck.tcl
# at the corners of the limits file, one ngspice run at a time.
#
#   tclsh benches/startup_study.tcl ATTEMPT ?CORNER ...?     (attempts: none clamp saturate staged)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

# the core as drawn
set none {}

# IC2's cascode held off and P pulled to VSS until a replica of M_ish, fed from the PG line, has
# its headroom
set clamp {
    "XMPU HS PG VDD VDD sg13_hv_pmos w=16u l=2u ng=2 m=1"
    "XQR HS HS HR VSS npn13G2 Nx=1"
    "XMNR HR HR VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1"
    "XMNDET HX HR VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1"
    "XMPX HX PG VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1"
    "XMPWEAK HX VSS VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 m=1"
    "XCX HX VDD cap_cmim w=6u l=6u m=1"
    "XMPINV HY HX VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1"
    "XMNINV HY HX VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1"
    "XMPCASUP CASP HY VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1"
    "XMNCLAMP P HX VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1"
}

# Until a replica of B1's headroom conducts: the PG line forced to VDD (no feed, no M_e1), M_ish's
# gate cut from IBIAS, Q2 saturated by a current into B2, and IC2's cascode held until PG is alive
set saturate {
    "XMPD HD HD VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1"
    "XQR HD HD HR VSS npn13G2 Nx=1"
    "XMNS HR NREF VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1"
    "XMPY HY HD VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1"
    "XMNY HY NREF VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1"
    "XMNW HY VDD VSS VSS sg13_hv_nmos w=1u l=40u ng=1 m=1"
    "XCY HY VSS cap_cmim w=6u l=6u m=1"
    "XMPI HX HY VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1"
    "XMNI HX HY VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1"
    "XMPG PG HY VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1 m=1"
    "XMPISH ISHG HY VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1"
    "XMPPASS ISHG HX IBIAS VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1"
    "XMPINJ B2 HY VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1"
    "XMPZ HZ PG VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1"
    "XMNZ HZ HX VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1"
    "XCZ HZ VSS cap_cmim w=10u l=10u m=1"
    "XMPCAS CASP HZ VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1"
}

# Staged: C1 tied to B2 in the hold, so that the feed saturates Q2 and Q1 sees no VCE; M_e1's
# gate cut from NG; P held by a PMOS into B2; IC2's cascode held until PG is alive; all released
# by a slowly rising detector output, M_e1 first
set staged {
    "XMPD HD HD VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1"
    "XMNR HD HD HR VSS sg13_hv_nmos w=4u l=1u ng=1 m=1"
    "XMNS HR NREF VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1"
    "XMPY HY HD VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1"
    "XMNY HY NREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1"
    "XCY HY VSS cap_cmim w=26u l=26u m=1"
    "XMPI HX HY VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=1"
    "XMNI HX HY VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1"
    "XMPW HW HX VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1"
    "XMNW HW HX VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1"
    "XMNP NGE HW NG VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1"
    "XMNG NGE HX VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1"
    "XMNF VDD HY HS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1"
    "XMNFS HS NREF VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1"
    "XMPSW B2 HS C1 VDD sg13_hv_pmos w=40u l=0.5u ng=2 m=1"
    "XMPV B2 HY P P sg13_hv_pmos w=8u l=0.5u ng=1 m=1"
    "XMPZ HZ PG VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1"
    "XMNZ HZ NREF VSS VSS sg13_hv_nmos w=1u l=40u ng=1 m=1"
    "XCZ HZ VSS cap_cmim w=10u l=10u m=1"
    "XMPCAS CASP HZ VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1"
}

# lines of the core's subcircuit to rewire for an attempt
set rewire [dict create \
    none {} \
    clamp {} \
    saturate {{^XM_ish B1 IBIAS } {XM_ish B1 ISHG }} \
    staged {{^XM_e1 B2 NG } {XM_e1 B2 NGE }}]

proc fail {message} {
    puts stderr "startup_study: $message"
    exit 1
}

lassign $argv attempt
if {![dict exists $rewire $attempt]} {
    fail "no attempt '$attempt' (none, clamp, saturate, staged)"
}
set corners [lrange $argv 1 end]

# the schematic of the core with the attempt's devices before its .ends
set text ""
foreach cell {hohga_core hohga_bias} {
    set path [file join $root build netlist $cell.spice]
    if {[catch {open $path} stream]} {
        fail "no netlist $path (make netlists)"
    }
    append text [read $stream] \n
    close $stream
}
foreach {pattern replacement} [dict get $rewire $attempt] {
    if {![regsub -line $pattern $text $replacement text]} {
        fail "the netlist has no line matching '$pattern'"
    }
}
set end [string first "\n.ends" $text]
if {$end < 0} {
    fail "the core's subcircuit has no .ends"
}
set text "[string range $text 0 $end][join [set $attempt] \n]\n[string range $text $end+1 end]"
set folder [file join $root build startup_study $attempt]
file mkdir $folder
set netlist [file join $folder netlist.spice]
set stream [open $netlist w]
puts $stream $text
close $stream

# one header for each corner of the limits file, as sign-off writes it
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set limits [hohga::limits_toml [file join $root signoff hohga.limits.toml]]
set known {}
set failed 0
foreach corner [dict get $limits corner] {
    set name [dict get $corner name]
    lappend known $name
    if {[llength $corners] && $name ni $corners} {
        continue
    }
    set process [dict get $corner process]
    set passive [expr {[dict exists $corner hbt] ? [dict get $corner hbt] : "typ"}]
    set header [file join $folder $name.header.spice]
    set stream [open $header w]
    puts $stream "* $name"
    puts $stream ".lib [file join $kit cornerMOShv.lib] mos_$process"
    foreach {file section} {cornerHBT.lib hbt cornerRES.lib res cornerCAP.lib cap} {
        set value [expr {[dict exists $corner $section] ? [dict get $corner $section] : $passive}]
        puts $stream ".lib [file join $kit $file] ${section}_$value"
    }
    puts $stream ".temp [dict get $corner temp]"
    puts $stream ".param vdd=[dict get $corner vdd]"
    close $stream

    foreach bench {startup late} {
        set run [file join $folder $name $bench]
        file delete -force $run
        file mkdir $run
        set env(SIGNOFF_HEADER) $header
        set env(SIGNOFF_VDD) [dict get $corner vdd]
        set env(SIGNOFF_TEMP) [dict get $corner temp]
        set env(SIGNOFF_DIR) $run
        if {[catch {exec tclsh [file join $root benches deck.tcl] $bench $netlist 2>@1} output]} {
            set reason [lsearch -inline -glob [split $output \n] deck:*]
            puts "$attempt $name $bench: [expr {$reason eq "" ? [string trim $output] : $reason}]"
            incr failed
            continue
        }
        set figures {}
        foreach line [split $output \n] {
            if {[regexp {^(vce_\w+) = (\S+)$} $line -> key value]} {
                lappend figures "$key=[format %.3f $value]"
            }
        }
        puts "$attempt $name $bench: [join $figures]"
    }
}
foreach name $corners {
    if {$name ni $known} {
        fail "no corner $name in the limits file"
    }
}
if {$failed} {
    fail "$failed of the runs failed"
}
