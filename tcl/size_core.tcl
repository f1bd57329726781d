#!/usr/bin/env tclsh
# First sizing of the hohga_core feedback network at the core's own operating point.
# The closed form of Anderson, "Realizability limits ...", eq. 2.9, 2.10 and 2.14 to 2.19
# gives the network for a requested L; the exact eq. 2.3 then measures what that network
# really gives, and the requested L is corrected until the exact L at 500 MHz is the target.
#
#   tclsh tcl/size_core.tcl ?-netlist FILE? ?-target 5n? ?-cb1 0.3p? ?-cb2 {1p 2p}? ?-pick 2p? ?-segment 28u? ?-out FILE?

package require Tcl 8.6

namespace eval size {}

# complex numbers as {re im}

proc size::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }

proc size::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc size::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc size::real {x} { list [expr {double($x)}] 0.0 }

# R parallel C at angular frequency w
proc size::rc {r c w} { cdiv [real $r] [list 1.0 [expr {$w*$r*$c}]] }

proc size::number {text} {
    set scale {meg 1e6 g 1e9 t 1e12 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[gtkmunpf])?\s*$} $text -> value suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# Thesis closed form. Returns a dict with the bounds, K, sigma_z, the poles and the network.
proc size::closed_form {gm1 gm2 rpi1 rpi2 c1 c2 l rin} {
    set p1 [expr {1.0/($rpi1*$c1)}]
    set p2 [expr {1.0/($rpi2*$c2)}]
    set low [expr {$l*$p1 + 1.0/$gm2}]
    set high [expr {$l*$p2 + (1.0/$gm2)/(1.0 + ($rpi2*$c2 - $rpi1*$c1)/($gm1*$rpi1*$rpi2*$c2))}]
    set k [expr {$gm2/($c1*$c2)*($l*$gm1 + $c1*$rin - $l*$c1/($rpi2*$c2))}]
    set sigma [expr {($rin*($gm1 + 1.0/$rpi1) - $l/($rpi1*$rpi2*$c2) - $gm1/$gm2)
                     / ($l*($gm1 - $c1/($rpi2*$c2)) + $rin*$c1)}]
    set a [expr {$k*($sigma - $p1)/($p2 - $p1)}]
    set b [expr {$k*($sigma - $p2)/($p1 - $p2)}]
    set ok [expr {($sigma > min($p1,$p2)) && ($sigma < max($p1,$p2))}]
    set result [dict create low [expr {min($low,$high)}] high [expr {max($low,$high)}] \
        k $k sigma $sigma p1 $p1 p2 $p2 realizable $ok]
    if {$ok} {
        dict set result rf1 [expr {$rpi1*$c1*$a}]
        dict set result cf1 [expr {1.0/$a}]
        dict set result rf2 [expr {$rpi2*$c2*$b}]
        dict set result cf2 [expr {1.0/$b}]
    }
    return $result
}

# Exact eq. 2.3: Z = (Zf + Z1 + Z2 + gm1 Z1 Z2) / (1 + gm2 Z2 (1 + gm1 Z1))
proc size::zin {hp net f} {
    set w [expr {2*acos(-1)*$f}]
    set z1 [rc [dict get $hp rpi1] [dict get $hp c1] $w]
    set z2 [rc [dict get $hp rpi2] [dict get $hp c2] $w]
    set zf [cadd [rc [dict get $net rf1] [dict get $net cf1] $w] [rc [dict get $net rf2] [dict get $net cf2] $w]]
    set gm1 [real [dict get $hp gm1]]
    set gm2 [real [dict get $hp gm2]]
    set top [cadd [cadd $zf $z1] [cadd $z2 [cmul $gm1 [cmul $z1 $z2]]]]
    set bottom [cadd [real 1] [cmul $gm2 [cmul $z2 [cadd [real 1] [cmul $gm1 $z1]]]]]
    cdiv $top $bottom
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

# A run folder's .spiceinit: one thread, the kit's OSDI models and model folder
proc size::spiceinit {folder} {
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    foreach osdi [lsort [glob -directory [file join $kit osdi] *.osdi]] { puts $init "osdi '$osdi'" }
    puts $init "setcs sourcepath = ( \$sourcepath [file join $kit models] )"
    close $init
    return $kit
}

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
