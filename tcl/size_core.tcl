#!/usr/bin/env tclsh
# First sizing of the hohga_core feedback network at the core's own operating point.
# The closed form of Anderson, "Realizability limits ...", eq. 2.9, 2.10 and 2.14 to 2.19
# gives the network for a requested L; the exact eq. 2.3 then measures what that network
# really gives, and the requested L is corrected until the exact L at 500 MHz is the target.
#
#   tclsh tcl/size_core.tcl ?-netlist FILE? ?-target 5n? ?-cb1 0.3p? ?-cb2 {1p 2p}? ?-pick 2p? ?-segment 28u? ?-out FILE?

package require Tcl 8.6

lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require hohga

namespace eval size {}

proc size::number {text} { hohga::number $text }

# Thesis closed form: the bounds of eq. 3.4 and 3.8 and the network of eq. 2.9 to 2.19
proc size::closed_form {gm1 gm2 rpi1 rpi2 c1 c2 l rin} {
    lassign [hohga::bounds $gm1 $gm2 $rpi1 $rpi2 $c1 $c2 $l] low high
    set network [hohga::feedback $gm1 $gm2 $rpi1 $rpi2 $c1 $c2 $l $rin]
    dict merge $network [dict create low $low high $high p1 [dict get $network pole1] p2 [dict get $network pole2]]
}

# Exact eq. 2.3 with Cb1 and Cb2 in the two capacitances
proc size::zin {hp net f} {
    hohga::zin [dict create gm1 [dict get $hp gm1] gm2 [dict get $hp gm2] rpi1 [dict get $hp rpi1] rpi2 [dict get $hp rpi2] \
        cpi1 [dict get $hp c1] cpi2 [dict get $hp c2] rf1 [dict get $net rf1] cf1 [dict get $net cf1] \
        rf2 [dict get $net rf2] cf2 [dict get $net cf2]] $f
}

proc size::inductance {hp net f} {
    expr {[lindex [zin $hp $net $f] 1]/(2*acos(-1)*$f)}
}

# The network whose exact L at f equals target, and the Rin that the closed form was asked for.
# Rin is put at the geometric mean of the two bounds, as the thesis program suggests.
proc size::exact_network {hp target f} {
    set asked $target
    foreach step {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {
        dict with hp {
            set bounds [closed_form $gm1 $gm2 $rpi1 $rpi2 $c1 $c2 $asked 1.0]
        }
        set rin [expr {sqrt([dict get $bounds low]*[dict get $bounds high])}]
        dict with hp {
            set net [closed_form $gm1 $gm2 $rpi1 $rpi2 $c1 $c2 $asked $rin]
        }
        if {![dict get $net realizable]} {
            return [dict merge $net [dict create asked $asked rin $rin]]
        }
        set got [inductance $hp $net $f]
        if {abs($got/$target - 1.0) < 1e-6} { break }
        set asked [expr {$asked*$target/$got}]
        if {$asked <= 0} { error "the exact L cannot reach [format %.3g $target] H with these capacitances" }
    }
    dict merge $net [dict create asked $asked rin $rin]
}

# Drawn sizes. cmim: 1.5 fF/um2 and 40 aF/um of edge (capacitors_mod.lib).
# rsil: the kit's PCell draws a meander as straight segments joined on Metal1, each with its own
# heads, so a segment is 9 ohm um/w of heads plus 7 ohm a square of w + 10 nm.
proc size::mim_side {c} {
    set area 1.5e-3
    set edge 4.0e-11
    expr {(-4*$edge + sqrt(16*$edge*$edge + 4*$area*$c))/(2*$area)}
}

proc size::rsil_segment {l w} {
    expr {9e-6/$w + 7.0*$l/($w + 1e-8)}
}

# The fewest segments of at most longest that make r, and their length
proc size::rsil_string {r w longest} {
    set count [expr {int(ceil($r/[rsil_segment $longest $w]))}]
    set l [expr {($r/$count - 9e-6/$w)*($w + 1e-8)/7.0}]
    list $count $l
}

proc size::micron {x} { format %.2fu [expr {round($x*1e8)/100.0}] }

proc size::spiceinit {folder} { hohga::spiceinit $folder }

# Hybrid-pi values of Q1 and Q2 from an ngspice operating point of the core
proc size::operating_point {netlist folder} {
    set kit [spiceinit $folder]
    set deck [open [file join $folder op.sp] w]
    puts $deck "* hohga_core operating point for the first sizing"
    foreach {file section} {cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        puts $deck ".lib $kit/models/$file $section"
    }
    puts $deck ".include [file normalize $netlist]"
    puts $deck ".temp 27\nvdd vdd 0 3.3\nibias ibias 0 20u\nxdut p vdd 0 ibias hohga_core"
    puts $deck ".control\nop"
    foreach q {q1 q2} {
        foreach part {ic gm gpi cbe cbep cbc cbcp gx} {
            puts $deck "print @q.xdut.x$q.qnpn13g2\[$part\]"
        }
    }
    puts $deck ".endc\n.end"
    close $deck
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b [file join $folder op.sp] 2>@1} log]} {
        error "ngspice failed on the operating point: [string range $log end-400 end]"
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {@q\.xdut\.x(q[12])\.qnpn13g2\[(\w+)\]\s*=\s*(\S+)} $line -> q part value]} {
            dict set values $q $part $value
        }
    }
    foreach q {q1 q2} {
        foreach part {ic gm gpi cbe cbep} {
            if {![dict exists $values $q $part] || ![string is double -strict [dict get $values $q $part]]} {
                error "the operating point gave no $part for $q"
            }
        }
    }
    return $values
}

# re of npn13G2 is 7.13 ohm x 4/Nx, outside the intrinsic values
proc size::folded {op nx1 nx2 cb1 cb2} {
    set hp {}
    foreach q {q1 q2} nx [list $nx1 $nx2] i {1 2} cb [list $cb1 $cb2] {
        set re [expr {7.13*4.0/$nx}]
        set gm [dict get $op $q gm]
        set degen [expr {1.0 + $gm*$re}]
        dict set hp gm$i [expr {$gm/$degen}]
        dict set hp rpi$i [expr {$degen/[dict get $op $q gpi]}]
        dict set hp c$i [expr {$cb + ([dict get $op $q cbe] + [dict get $op $q cbep])/$degen}]
    }
    return $hp
}

proc size::main {argv} {
    set options [dict create -netlist build/netlist/hohga_core.spice -target 5n -cb1 0.3p \
        -cb2 {1p 1.5p 2p 2.5p} -pick "" -segment 28u -out "" -run build/size_core]
    foreach {key value} $argv {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    set target [number [dict get $options -target]]
    set cb1 [number [dict get $options -cb1]]
    set op [operating_point [dict get $options -netlist] [dict get $options -run]]

    set lines {}
    lappend lines "First sizing of hohga_core, made by tcl/size_core.tcl (generated, do not edit)."
    lappend lines "Operating point: ngspice op of [dict get $options -netlist] at tt, 27 C, 3.3 V, 20 uA IBIAS."
    foreach q {q1 q2} {
        set text "  $q:"
        foreach part {ic gm gpi cbe cbep cbc cbcp gx} {
            if {[dict exists $op $q $part]} { append text [format " %s=%.4g" $part [dict get $op $q $part]] }
        }
        lappend lines $text
    }
    lappend lines "Target: exact eq. 2.3 L = [format %.3g $target] H at 500 MHz, Cb1 = [format %.3g $cb1] F, Q1 Nx=1, Q2 Nx=10."
    lappend lines ""
    lappend lines [format "%-8s %-8s %-8s %-9s %-9s %-9s %-9s %-7s %-7s %-7s %-7s %s" \
        Cb2 asked Rin Rf1 Cf1 Rf2 Cf2 L100M L500M L1G R500M verdict]
    foreach cb2text [dict get $options -cb2] {
        set cb2 [number $cb2text]
        set hp [folded $op 1 10 $cb1 $cb2]
        set net [exact_network $hp $target 5e8]
        if {![dict get $net realizable]} {
            lappend lines [format "%-8s %-8.3g %-8.4g unrealizable: the zero is not between the poles" $cb2text [dict get $net asked] [dict get $net rin]]
            continue
        }
        set row [format "%-8s %-8.3g %-8.4g %-9.4g %-9.4g %-9.4g %-9.4g" $cb2text [dict get $net asked] [dict get $net rin] \
            [dict get $net rf1] [dict get $net cf1] [dict get $net rf2] [dict get $net cf2]]
        foreach f {1e8 5e8 1e9} {
            append row [format " %-7.3f" [expr {1e9*[inductance $hp $net $f]}]]
        }
        append row [format " %-7.3f realizable" [lindex [zin $hp $net 5e8] 0]]
        lappend lines $row
        if {$cb2text eq [dict get $options -pick]} { set picked [list $cb2 $net] }
    }
    if {[info exists picked]} {
        lassign $picked cb2 net
        set longest [number [dict get $options -segment]]
        lappend lines "" "Drawn for Cb2 = [dict get $options -pick] (cmim squares, rsil strings of w = 0.5u segments):"
        foreach name {Cb1 Cb2 Cf1 Cf2} c [list $cb1 $cb2 [dict get $net cf1] [dict get $net cf2]] {
            lappend lines "  $name w = l = [micron [mim_side $c]]"
        }
        foreach name {Rf1 Rf2} r [list [dict get $net rf1] [dict get $net rf2]] {
            lassign [rsil_string $r 0.5e-6 $longest] count l
            lappend lines "  $name $count segments of w = 0.5u l = [micron $l]"
        }
        set ish [expr {0.65/([dict get $net rf1] + [dict get $net rf2])}]
        lappend lines "  Ish = [format %.3g $ish] A for a level shift of 0.65 V"
    }
    set text [join $lines \n]
    puts $text
    if {[dict get $options -out] ne ""} {
        set stream [open [dict get $options -out] w]
        puts $stream $text
        close $stream
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size_core: $message"
        exit 1
    }
}
