# Sizing of hohga_core against the nodal solve. For each IC1 the operating point of the cell
# gives Q1 and Q2, and for each Cb1, Cb2, Rs and position of Rin between its bounds the closed
# form is asked for whatever L makes the nodal solve, with every parasitic we know of, land on
# the target at 500 MHz. The candidate with the flattest Re(Z) from 10 MHz to 1 GHz wins.

namespace eval hohga {
    # rsil of the kit's r3_cmc model (its width is w + 0.01 um, and the model adds xw = 0.01 um
    # more) and cmim of its PCell and model
    variable rsil_kit [dict create rsh 7.0 rz 4.5e-6 dw 2e-8 lhead 0.86e-6 ca 90e-18 cp 25e-18 \
        tc1 3100e-6 lmin 0.5e-6 wmin 0.5e-6]
    variable cmim_kit [dict create area 1.5e-3 edge 4e-11 series 0.055 side_min 1.14e-6 cmax 8e-12]

    # IC1 comes from fingers of M_e1 (4/2 um) on hohga_bias's NG line, and C1 from fingers of M_feed
    # (8/2 um) on its PG line, each finger one copy of the reference's law current; the feed has a
    # few fingers more, which the clamp's shunt takes. Ish is a 4/1 um copy of IBIAS per 20 uA.
    variable finger [dict create width 4e-6 feed_width 8e-6 feed_margin 3]
    variable ish_unit [dict create width 4e-6 current 20e-6]

    # the benches' operating-point guesses, as written
    variable nodeset_file [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches nodeset.inc]

    # DC budget: the model's VBE law and the window of V(P)
    variable budget [dict create vbe_slope -1.0e-3 vp_min 0.5 vp_max 1.35 shift 0.65 temps {-40 85}]

    variable design_defaults [dict create \
        -netlist build/netlist/hohga_core.spice -target 5n -f 500meg \
        -fingers {22 26 30 34 38} -cb1 {0.1p 0.2p 0.3p} -cb2 {1.5p 2p 2.5p 3p} -rs {0 200 300 400 500 600} \
        -rin {0.25 0.5 0.75} -width 0.5u -segment 28u -run build/design \
        -re1 0.56 -rb1 0.09 -re2 0.19 -rb2 0.28 -rcb1 0.5 -rcb2 0.29 -lband 0.15 -pitch 0.68u -margin 4u \
        -wiring ""]
}

# One rsil segment: {R body-C}, l and w in m
proc hohga::rsil_segment {l w} {
    variable rsil_kit
    dict with rsil_kit {}
    list [expr {2*$rz/$w + $rsh*$l/($w + $dw)}] \
        [expr {$ca*($l + $lhead)*$w*1e12 + 2*$cp*($l + $lhead + $w)*1e6}]
}

# The fewest equal segments of at most longest that make r: {count l body-C}
proc hohga::rsil_string {r w longest} {
    variable rsil_kit
    hohga::positive r $r w $w longest $longest
    if {$w < [dict get $rsil_kit wmin]} {
        error "rsil width [format %.3g $w] m is under the kit's [dict get $rsil_kit wmin] m"
    }
    lassign [hohga::rsil_segment $longest $w] top
    set count [expr {int(ceil($r/$top - 1e-9))}]
    set l [expr {($r/$count - 2*[dict get $rsil_kit rz]/$w)*($w + [dict get $rsil_kit dw])/[dict get $rsil_kit rsh]}]
    if {$l < [dict get $rsil_kit lmin]} {
        error "[format %.4g $r] ohm needs rsil segments of [format %.3g $l] m, under the kit's [dict get $rsil_kit lmin] m"
    }
    lassign [hohga::rsil_segment $l $w] segment c
    list $count $l [expr {$count*$c}]
}

# Side of a square cmim of capacitance c
proc hohga::cmim_side {c} {
    variable cmim_kit
    hohga::positive c $c
    dict with cmim_kit {}
    if {$c > $cmax} {
        error "[format %.3g $c] F is over the kit's cmim maximum of $cmax F"
    }
    set side [expr {(-4*$edge + sqrt(16*$edge*$edge + 4*$area*$c))/(2*$area)}]
    if {$side < $side_min} {
        error "[format %.3g $c] F needs a cmim side of [format %.3g $side] m, under the kit's $side_min m"
    }
    return $side
}

# The hohga_core subcircuit of a netlist with some instances resized: sizes is a dict of
# instance name (as in the netlist, without its bus index) to a dict of parameters
proc hohga::resize {text sizes} {
    set lines {}
    set inside 0
    set seen {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+hohga_core\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(X[^\s\[]+)(\[\d+\])?\s} $line -> name]} {
            set key [string range $name 1 end]
            if {[dict exists $sizes $key]} {
                foreach {parameter value} [dict get $sizes $key] {
                    if {![regsub -nocase "(\\s$parameter=)\\S+" $line "\\1$value" line]} {
                        error "$name has no parameter $parameter"
                    }
                }
                lappend seen $key
            }
        }
        lappend lines $line
    }
    foreach key [dict keys $sizes] {
        if {$key ni $seen} {
            error "the netlist has no instance $key in hohga_core"
        }
    }
    join $lines \n
}

# Segments of each rsil string of hohga_core in a netlist
proc hohga::string_counts {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X(R\w+)(\[\d+\])?\s.*\srsil\s} $line -> name]} {
            dict incr counts $name
        }
    }
    return $counts
}

# The .nodeset lines of benches/nodeset.inc at a supply of vdd and a temperature of temp (C), with
# every {vdd - x} worked out and the bias cell's nets also under the names of the flat extracted
# netlist, since the tool's decks do not go through sign-off's renaming. The other guesses stand a
# whole number of VBEs above VSS and move by -1.1 mV/K for each; at fast_cold that cut the
# operating point of the extracted core from minutes to seconds.
proc hohga::nodesets {vdd {temp 27}} {
    variable nodeset_file
    if {[catch {open $nodeset_file} stream]} {
        error "cannot read $nodeset_file"
    }
    set text [read $stream]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^\.nodeset\s} $line]} {
            continue
        }
        set words {}
        foreach word [lrange $line 1 end] {
            if {[regexp {^(v\([\w.]+\))=\{vdd\s*-\s*([0-9.]+)\}$} $word -> node offset]} {
                set word [format "%s=%.3f" $node [expr {$vdd - $offset}]]
            } elseif {[regexp {^(v\([\w.]+\))=([0-9.]+)$} $word -> node value]} {
                set vbes [expr {round($value/0.75)}]
                set word [format "%s=%.3f" $node [expr {$value - 1.1e-3*$vbes*($temp - 27)}]]
            } else {
                error "a .nodeset value in $nodeset_file is neither a number nor {vdd-x}: $line"
            }
            lappend words $word
        }
        set line ".nodeset [join $words]"
        lappend lines $line
        if {[string match *xdut.xbias.* $line]} {
            lappend lines [string map {xdut.xbias. xdut.xbias_} $line]
        }
    }
    return $lines
}

# guesses for the inner nodes of every npn13G2: its substrate node at 0 and its self-heating node
# at the rise of the tt operating point (about 4 K in Q1 and Q2, under 0.3 K in the rest)
proc hohga::hbt_nodesets {text} {
    set lines {}
    foreach {whole name} [regexp -all -inline -line -nocase {^(x\S+)\s[^\n]*\snpn13G2\s} $text] {
        set name [string tolower $name]
        set rise [expr {$name in {xq1 xq2} ? 4.2 : 0.1}]
        lappend lines ".nodeset v(xdut.$name.t)=$rise v(xdut.$name.s1)=0"
    }
    return $lines
}

# guesses for the pieces: every NET__suffix node of the netlist takes the guess of its net
proc hohga::piece_nodesets {text guesses} {
    set lines {}
    foreach piece [lsort -unique [regexp -all -inline {\m[A-Za-z]\w*__\w+} $text]] {
        set net xdut.[string tolower [lindex [split [string map {__ \x00} $piece] \x00] 0]]
        if {[dict exists $guesses $net]} {
            lappend lines ".nodeset v(xdut.[string tolower $piece])=[dict get $guesses $net]"
        }
    }
    return $lines
}

# The benches' guesses for a netlist at a supply of vdd: those of benches/nodeset.inc, and those of
# the pieces of its nets (the core's ports included) and of its HBTs' inner nodes. Magic's rc
# extraction splits a net into NET__suffix pieces and renames devices, both differently from one
# extraction to the next; with guesses on the root nets alone the operating point of the
# extracted core at fast_hot failed after gmin and source stepping, and with these it takes
# seconds.
proc hohga::extracted_nodesets {text vdd {temp 27}} {
    set guesses [dict create]
    set nodesets [hohga::nodesets $vdd $temp]
    foreach line $nodesets {
        foreach {whole node value} [regexp -all -inline {v\(([\w.]+)\)=(\S+)} $line] {
            dict set guesses [string tolower $node] $value
        }
    }
    foreach {port net} {p p ibias ibias} {
        if {[dict exists $guesses $net]} {
            dict set guesses xdut.$port [dict get $guesses $net]
        }
    }
    dict set guesses xdut.vdd $vdd
    dict set guesses xdut.vss 0
    concat $nodesets [hohga::piece_nodesets $text $guesses] [hohga::hbt_nodesets $text]
}

# The corner of a sign-off command bench: {vdd temp header-lines} from SIGNOFF_VDD, SIGNOFF_TEMP and
# SIGNOFF_HEADER, or tt at 3.3 V and 27 C when run by hand
proc hohga::signoff_corner {} {
    global env
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 3.3}]
    set temp [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : 27}]
    if {[info exists env(SIGNOFF_HEADER)]} {
        return [list $vdd $temp [list ".include $env(SIGNOFF_HEADER)"]]
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set head [lmap {file section} {cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        format ".lib %s %s" [file join $kit $file] $section
    }]
    list $vdd $temp [linsert $head end ".param vdd=$vdd"]
}

# The testbench lines of the cell at a corner, as in the ac bench, with its operating-point guesses
proc hohga::bench_lines {vdd} {
    list ".param vdd=$vdd" "vdd vdd 0 $vdd" "ibias ibias 0 20u" "xdut p vdd 0 ibias hohga_core" {*}[hohga::nodesets $vdd]
}

# Admittance to ground at nodes of hohga_core from everything but the gyrator (the bias, the
# feed and the clamp): Q1, Q2, the rsil strings and the cmim are left out, every probed node is
# held at its operating voltage and one is driven at a time at f. Returns node -> {G C}.
proc hohga::node_admittances {text voltages folder f} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+hohga_core\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            foreach {node voltage} $voltages {
                lappend lines "V_probe_$node $node VSS dc $voltage ac {ac_$node}"
            }
            set inside 0
        } elseif {$inside && [regexp -nocase {^XQ[12]\s|\s(rsil|cap_cmim)\s} $line]} {
            continue
        }
        lappend lines $line
    }
    set result [dict create]
    foreach {node voltage} $voltages {
        set kit [hohga::spiceinit [file join $folder $node]]
        set deck [list "* admittance at $node"]
        foreach {file section} {cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ} {
            lappend deck ".lib [file join $kit models $file] $section"
        }
        lappend deck {*}$lines
        foreach {other unused} $voltages {
            lappend deck ".param ac_$other=[expr {$other eq $node ? 1 : 0}]"
        }
        set source "v.xdut.v_probe_[string tolower $node]"
        lappend deck {*}[lrange [hohga::bench_lines 3.3] 0 3] ".control" "ac lin 1 $f $f" \
            "let g = -real(i($source))" "let c = -imag(i($source))/(2*pi*$f)" "print g" "print c" ".endc" ".end"
        set log [hohga::ngspice [file join $folder $node] [join $deck \n]]
        if {![regexp -line {^g\s*=\s*(\S+)} $log -> g] || ![regexp -line {^c\s*=\s*(\S+)} $log -> c]} {
            error "no admittance printed for $node"
        }
        dict set result $node [list $g $c]
    }
    return $result
}

# An npn13G2 alone at the terminal voltages it has in the cell: y-parameters at f from an AC run,
# and the intrinsic Cpi and the collector-substrate capacitance that fit them with the
# operating point's gm, gpi, re, rb and Cmu. The operating point alone gives Cpi about 13% low.
proc hohga::hbt_fit {op nx vbe vce vse folder f} {
    set kit [hohga::spiceinit $folder]
    set deck [list "* npn13G2 at its bias in the cell" ".lib [file join $kit models cornerHBT.lib] hbt_typ" \
        "vc c 0 dc $vce" "vb b 0 dc $vbe" "vs s 0 dc $vse" "xq c b 0 s npn13G2 Nx=$nx" ".control" \
        "alter vb ac = 1" "ac lin 1 $f $f" "let y11r = -real(i(vb))" "let y11i = -imag(i(vb))" \
        "print y11r" "print y11i" "alter vb ac = 0" "alter vc ac = 1" "ac lin 1 $f $f" \
        "let y22i = -imag(i(vc))" "let y12i = -imag(i(vb))" "print y22i" "print y12i" ".endc" ".end"]
    set log [hohga::ngspice $folder [join $deck \n]]
    foreach name {y11r y11i y22i y12i} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> $name]} {
            error "the AC run of the npn13G2 printed no $name"
        }
    }
    set w [expr {2*acos(-1)*$f}]
    set cmu [expr {-$y12i/$w}]
    set ycmu [list 0.0 [expr {$w*$cmu}]]
    set yin [hohga::c/ {1.0 0.0} [hohga::c- [hohga::c/ {1.0 0.0} [list $y11r $y11i]] [list [dict get $op rb] 0.0]]]
    set a [hohga::c- $yin $ycmu]
    set re [dict get $op re_t]
    set ypi [hohga::c/ [hohga::c* $a [list [expr {1 + $re*[dict get $op gm]}] 0.0]] [hohga::c- {1.0 0.0} [hohga::c* [list $re 0.0] $a]]]
    dict create cpi [expr {[lindex $ypi 1]/$w}] cmu $cmu ccs [expr {$y22i/$w - $cmu}]
}

# Wiring capacitance between the gyrator's nodes, and from them to everything else (an AC
# ground here), summed from the wire capacitors of an extracted netlist: a list of {C a b value}
# for hohga::zin. Capacitance to the inner joints of the rsil strings is left out.
proc hohga::wiring_caps {path} {
    if {[catch {open $path} stream]} {
        error "cannot read the extracted netlist $path"
    }
    set text [read $stream]
    close $stream
    set names {p P n1 N1 n2 S b1 B1 b2 B2 c1 C1}
    set sums [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "a capacitor of $path has no value: '$line'"
        }
        incr count
        set ends {}
        foreach net [list $a $b] {
            set base [string tolower [regsub {__.*$} $net ""]]
            if {[regexp {^net_} $base]} {
                set ends {}
                break
            }
            lappend ends [expr {[dict exists $names $base] ? [dict get $names $base] : "0"}]
        }
        if {[llength $ends] != 2 || [lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        set key [lsort $ends]
        dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0.0) + $value}]
    }
    if {$count == 0} {
        error "$path has no capacitors"
    }
    set result {}
    dict for {key value} $sums {
        if {$value > 0} {
            lappend result [list C {*}$key $value]
        }
    }
    return $result
}

# Q1, Q2 and the node voltages of the cell with M_e1 at the given fingers
proc hohga::design_bias {text fingers folder f} {
    variable finger
    set sizes [dict create M_e1 [list w [format %gu [expr {$fingers*[dict get $finger width]*1e6}]] ng $fingers] \
        M_feed [list w [format %gu [expr {($fingers + [dict get $finger feed_margin])*[dict get $finger feed_width]*1e6}]] \
        ng [expr {$fingers + [dict get $finger feed_margin]}]]]
    file mkdir $folder
    set copy [file join $folder hohga_core.spice]
    set stream [open $copy w]
    puts $stream [hohga::resize $text $sizes]
    close $stream
    set bias [hohga::oppoint $copy {xdut.xq1 xdut.xq2} -run $folder -lines [hohga::bench_lines 3.3] \
        -nodes {p xdut.b1 xdut.b2 xdut.c1 xdut.n1}]
    set v [dict get $bias nodes]
    set fit [hohga::hbt_fit [dict get $bias xdut.xq1] 1 [expr {[dict get $v xdut.b1] - [dict get $v xdut.b2]}] \
        [expr {[dict get $v xdut.c1] - [dict get $v xdut.b2]}] [expr {-[dict get $v xdut.b2]}] [file join $folder q1] $f]
    dict set bias xdut.xq1 fit $fit
    set fit [hohga::hbt_fit [dict get $bias xdut.xq2] 10 [dict get $v xdut.b2] [dict get $v p] 0 [file join $folder q2] $f]
    dict set bias xdut.xq2 fit $fit
    return $bias
}

# The parameters of hohga::zin for a bias, capacitors, network and parasitics
proc hohga::design_params {bias cb1 cb2 network extras} {
    set q1 [dict get $bias xdut.xq1]
    set q2 [dict get $bias xdut.xq2]
    set p [dict create]
    foreach q [list $q1 $q2] i {1 2} {
        dict set p gm$i [dict get $q gm]
        dict set p rpi$i [expr {1.0/[dict get $q gpi]}]
        if {[dict exists $q fit]} {
            dict set p cpi$i [dict get $q fit cpi]
            dict set p cmu$i [dict get $q fit cmu]
        } else {
            dict set p cpi$i [expr {[dict get $q cbe] + [dict get $q cbex] + [dict get $q cbeo]}]
            dict set p cmu$i [dict get $q cmu]
        }
        dict set p re$i [expr {[dict get $q re_t] + [dict get $extras re$i]}]
        dict set p rb$i [expr {[dict get $q rb] + [dict get $extras rb$i]}]
    }
    dict set p cb1 $cb1
    dict set p cb2 [expr {$cb2 + [dict get $extras cgb2]}]
    variable cmim_kit
    dict set p rcb1 [expr {[dict get $extras rcb1] + [dict get $cmim_kit series]}]
    dict set p rcb2 [expr {[dict get $extras rcb2] + [dict get $cmim_kit series]}]
    set ccs2 [expr {[dict exists $q2 fit] ? [dict get $q2 fit ccs] : [dict get $q2 cbcp]}]
    dict set p cgp [expr {[dict get $extras cgp] + $ccs2}]
    dict set p cgb1 [dict get $extras cgb1]
    foreach key {rf1 cf1 rf2 cf2} {
        dict set p $key [dict get $network $key]
    }
    dict set p rs [dict get $network rs]

    # each rsil string with its body on B2
    foreach key {rf1 rf2 rs} {
        dict set p c$key [dict get $network body_$key]
    }
    set extra {}
    foreach {node key} {P gp B1 gb1 B2 gb2} {
        if {[dict exists $extras $key] && [dict get $extras $key] > 0} {
            lappend extra [list R $node 0 [expr {1.0/[dict get $extras $key]}]]
        }
    }
    if {[dict exists $extras wiring]} {
        lappend extra {*}[dict get $extras wiring]
    }
    if {[dict exists $extras gc1]} {
        lappend extra [list R C1 0 [expr {1.0/[dict get $extras gc1]}]] [list C C1 0 [dict get $extras cc1]]
    }
    dict set p extra $extra
    return $p
}

# Rf1 Cf1 Rf2 Cf2 whose nodal L at f is the target, the closed form being asked for another L.
# Returns the network with its closed-form inputs, or a reason in "rejected".
proc hohga::exact_network {bias cb1 cb2 rs where target f options extras} {
    set q1 [dict get $bias xdut.xq1]
    set q2 [dict get $bias xdut.xq2]
    set width [dict get $options width]
    set longest [dict get $options segment]
    set six [list [dict get $q1 gm_eff] [dict get $q2 gm_eff] [dict get $q1 rpi_eff] [dict get $q2 rpi_eff] \
        [expr {[dict get $q1 cpi_eff] + $cb1}] [expr {[dict get $q2 cpi_eff] + $cb2}]]
    set network [dict create rs $rs]

    # the nodal L rises with the asked L and then turns over as the rsil bodies grow, so the
    # search starts from a tenth of the target and brackets the first crossing
    set asked [expr {0.1*$target}]
    set below {}
    set above {}
    for {set step 0} {$step < 40} {incr step} {
        lassign [hohga::bounds {*}$six $asked] low high
        set rin [expr {$low*pow($high/$low, $where)}]
        set closed [hohga::feedback {*}$six $asked $rin]
        if {![dict get $closed realizable]} {
            return [dict create rejected "closed form at [format %.3g $asked] H: [dict get $closed reason]"]
        }
        dict set network rin $rin
        dict set network asked $asked
        foreach key {rf1 cf1 rf2 cf2} {
            dict set network $key [dict get $closed $key]
        }
        foreach key {rf1 rf2 rs} {
            if {[dict get $network $key] > 0} {
                if {[catch {hohga::rsil_string [dict get $network $key] $width $longest} string]} {
                    return [dict create rejected "$key: $string"]
                }
                lassign $string count l c
                dict set network count_$key $count
                dict set network l_$key $l
                dict set network body_$key $c
            } else {
                dict set network count_$key 0
                dict set network body_$key 0.0
            }
        }
        set l [dict get [hohga::lrq [hohga::design_params $bias $cb1 $cb2 $network $extras] $f] l]
        if {abs($l/$target - 1) < 1e-4} {
            dict set network l $l
            return $network
        }
        if {$l < $target} {
            set below [list $asked $l]
        } else {
            set above [list $asked $l]
        }
        if {![llength $above]} {
            if {[llength $below] && $l < [lindex $below 1] - 1e-15} {
                break
            }
            set asked [expr {1.5*$asked}]
            continue
        }
        if {![llength $below]} {
            if {$asked < 1e-3*$target} {
                return [dict create rejected "the nodal L is [format %.3g $l] H already at an asked L of [format %.3g $asked] H"]
            }
            set asked [expr {$asked/4}]
            continue
        }
        lassign $below a0 l0
        lassign $above a1 l1
        set asked [expr {$a0 + ($target - $l0)*($a1 - $a0)/($l1 - $l0)}]
        if {$asked <= min($a0, $a1) || $asked >= max($a0, $a1)} {
            set asked [expr {($a0 + $a1)/2}]
        }
    }
    return [dict create rejected "the nodal L does not reach the target, or did not settle on it in 40 steps"]
}

# Re(Z) figures of a candidate: flatness from 10 MHz to 1 GHz, minimum from 100 kHz to 20 GHz
proc hohga::design_figures {params f} {
    set flat {}
    foreach exponent {7.0 7.25 7.5 7.75 8.0 8.25 8.5 8.75 9.0} {
        lappend flat [lindex [hohga::zin $params [expr {pow(10, $exponent)}]] 0]
    }
    set wide $flat
    foreach exponent {5.0 5.5 6.0 6.5 9.25 9.5 9.75 10.0 10.3} {
        lappend wide [lindex [hohga::zin $params [expr {pow(10, $exponent)}]] 0]
    }
    set low [tcl::mathfunc::min {*}$flat]
    set high [tcl::mathfunc::max {*}$flat]
    set lrq [hohga::lrq $params $f]
    dict create r_flat_min $low r_flat_max $high flatness [expr {$low > 0 ? $high/$low : Inf}] \
        r_wide_min [tcl::mathfunc::min {*}$wide] l [dict get $lrq l] r [dict get $lrq r] q [dict get $lrq q] \
        l100m [dict get [hohga::lrq $params 1e8] l] l1g [dict get [hohga::lrq $params 1e9] l]
}

# Why the figures of a candidate fail, or "": the nodal L at 500 MHz within 5% of the target,
# L at 100 MHz and 1 GHz within lband of it, and Re(Z) above zero from 100 kHz to 20 GHz
proc hohga::figure_reason {figures target lband} {
    if {abs([dict get $figures l]/$target - 1) > 0.05} {
        return "the nodal L is [format %.4g [dict get $figures l]] H, over 5% from the target"
    }
    foreach key {l100m l1g} {
        if {abs([dict get $figures $key]/$target - 1) > $lband} {
            return "L is [format %.4g [dict get $figures $key]] H at the band's edge, more than [expr {100*$lband}]% from the target"
        }
    }
    if {[dict get $figures r_wide_min] <= 0} {
        return "Re(Z) falls to [format %.3g [dict get $figures r_wide_min]] ohm between 100 kHz and 20 GHz"
    }
    return ""
}

# The best of candidates (dicts with flatness and ic1): flattest Re(Z), then the lower IC1
proc hohga::pick {candidates} {
    if {![llength $candidates]} {
        error "no candidate to pick from"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        set a [dict get $candidate flatness]
        set b [dict get $best flatness]
        if {$a < $b || ($a == $b && [dict get $candidate ic1] < [dict get $best ic1])} {
            set best $candidate
        }
    }
    return $best
}

# DC budget over temperature: V(P) = V(B1) - Ish (Rf1 + Rf2 + Rs), with two VBEs in V(B1) at the
# model's slope and the rsil temperature coefficient in the resistors; VBC1 from the op.
# Returns "" or the reason for rejection.
proc hohga::dc_budget {bias ish rsum} {
    variable budget
    variable rsil_kit
    set nodes [dict get $bias nodes]
    set vb1 [dict get $nodes xdut.b1]
    set vbc1 [expr {$vb1 - [dict get $nodes xdut.c1]}]
    if {$vbc1 > 0} {
        return "VBC1 is [format %.3f $vbc1] V at 27 C, above zero"
    }
    foreach temp [concat 27 [dict get $budget temps]] {
        set vb1_t [expr {$vb1 + 2*[dict get $budget vbe_slope]*($temp - 27)}]
        set r_t [expr {$rsum*(1 + [dict get $rsil_kit tc1]*($temp - 27))}]
        set vp [expr {$vb1_t - $ish*$r_t}]
        if {$vp < [dict get $budget vp_min] || $vp > [dict get $budget vp_max]} {
            return "V(P) is [format %.3f $vp] V at $temp C, outside [dict get $budget vp_min] to [dict get $budget vp_max] V"
        }
    }
    return ""
}

# The strap estimates of the options and, when given, the wiring of an extracted netlist
proc hohga::design_extras {options} {
    set extras [dict create]
    foreach key {re1 rb1 re2 rb2 rcb1 rcb2} {
        set value [hohga::number [dict get $options -$key]]
        if {$value < 0} {
            error "$key must be zero or more"
        }
        dict set extras $key $value
    }
    if {[dict get $options -wiring] ne ""} {
        dict set extras wiring [hohga::wiring_caps [dict get $options -wiring]]
    }
    return $extras
}

# The admittance to ground at P, B1, B2 and C1 of everything that is not the gyrator, measured
# once at the cell's bias with M_e1 at the given fingers, added to extras
proc hohga::with_node_admittances {extras text fingers folder f} {
    set bias [hohga::design_bias $text $fingers [file join $folder bias0] $f]
    set voltages {}
    foreach {node key} {P p B1 xdut.b1 B2 xdut.b2 C1 xdut.c1} {
        lappend voltages $node [dict get $bias nodes $key]
    }
    set admittances [hohga::node_admittances $text $voltages [file join $folder nodes] $f]
    foreach {node g c} {P gp cgp B1 gb1 cgb1 B2 gb2 cgb2 C1 gc1 cc1} {
        lassign [dict get $admittances $node] conductance capacitance
        dict set extras $g $conductance
        dict set extras $c $capacitance
    }
    return $extras
}

# What the nodal solve predicts for the schematic, which has neither straps nor wires: {l r} at f
proc hohga::schematic_figures {bias cb1 cb2 network extras f} {
    set bare $extras
    foreach key {re1 rb1 re2 rb2 rcb1 rcb2} {
        dict set bare $key 0.0
    }
    dict unset bare wiring
    set lrq [hohga::lrq [hohga::design_params $bias $cb1 $cb2 $network $bare] $f]
    list [dict get $lrq l] [dict get $lrq r]
}

# options as in design_defaults; returns a dict with the pick, every candidate and the values
proc hohga::design {args} {
    variable design_defaults
    variable finger
    variable budget
    set options $design_defaults
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set netlist [dict get $options -netlist]
    if {![file readable $netlist]} {
        error "cannot read the netlist $netlist"
    }
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    set target [hohga::number [dict get $options -target]]
    set f [hohga::number [dict get $options -f]]
    set sizing [dict create width [hohga::number [dict get $options -width]] segment [hohga::number [dict get $options -segment]]]
    set lband [hohga::number [dict get $options -lband]]
    set pitch [hohga::number [dict get $options -pitch]]
    set margin [hohga::number [dict get $options -margin]]
    set folder [dict get $options -run]
    file mkdir $folder
    set extras [hohga::with_node_admittances [hohga::design_extras $options] $text \
        [lindex [dict get $options -fingers] 0] $folder $f]

    set candidates {}
    set rejected {}
    foreach fingers [dict get $options -fingers] {
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "M_e1 fingers must be a whole number above zero, not '$fingers'"
        }
        set bias [hohga::design_bias $text $fingers [file join $folder fingers_$fingers] $f]
        set ic1 [dict get $bias xdut.xq1 ic]
        foreach cb1 [lmap value [dict get $options -cb1] {hohga::number $value}] {
            foreach cb2 [lmap value [dict get $options -cb2] {hohga::number $value}] {
                foreach rs [lmap value [dict get $options -rs] {hohga::number $value}] {
                    foreach where [dict get $options -rin] {
                        set label [format "M_e1 %d, Cb1 %.3g, Cb2 %.3g, Rs %g, Rin at %g" $fingers $cb1 $cb2 $rs $where]
                        set network [hohga::exact_network $bias $cb1 $cb2 $rs $where $target $f $sizing $extras]
                        if {[dict exists $network rejected]} {
                            lappend rejected "$label: [dict get $network rejected]"
                            continue
                        }
                        set reason ""
                        foreach key {cb1 cb2 cf1 cf2} value [list $cb1 $cb2 [dict get $network cf1] [dict get $network cf2]] {
                            if {[catch {hohga::cmim_side $value} side]} {
                                set reason "$key: $side"
                                break
                            }
                            dict set network side_$key $side
                        }
                        # the layout draws Rs at the head of the Rf2 string, under Cf2
                        foreach key {rf1 rf2} cap {cf1 cf2} {
                            set count [dict get $network count_$key]
                            if {$key eq "rf2"} {
                                incr count [dict get $network count_rs]
                            }
                            if {$reason eq "" && $count*$pitch + $margin > [dict get $network side_$cap]} {
                                set reason "$key: $count segments do not fit under $cap"
                            }
                        }
                        set rsum [expr {[dict get $network rf1] + [dict get $network rf2] + $rs}]
                        set ish [expr {[dict get $budget shift]/$rsum}]
                        if {$reason eq ""} {
                            set reason [hohga::dc_budget $bias $ish $rsum]
                        }
                        set params [hohga::design_params $bias $cb1 $cb2 $network $extras]
                        set figures [hohga::design_figures $params $f]
                        if {$reason eq ""} {
                            set reason [hohga::figure_reason $figures $target $lband]
                        }
                        if {$reason ne ""} {
                            lappend rejected "$label: $reason"
                            continue
                        }
                        lappend candidates [dict merge $network $figures [dict create label $label fingers $fingers \
                            ic1 $ic1 cb1 $cb1 cb2 $cb2 where $where ish $ish rsum $rsum params $params]]
                    }
                }
            }
        }
    }
    if {![llength $candidates]} {
        error "no candidate meets the target and the budgets; the first rejections:\n[join [lrange $rejected 0 9] \n]"
    }
    set best [hohga::pick $candidates]

    # the same values without the strap estimates, as the schematic has them
    set bias [hohga::design_bias $text [dict get $best fingers] [file join $folder fingers_[dict get $best fingers]] $f]
    lassign [hohga::schematic_figures $bias [dict get $best cb1] [dict get $best cb2] $best $extras $f] l r
    dict set best schematic_l $l
    dict set best schematic_r $r
    dict create best $best candidates $candidates rejected $rejected extras $extras
}

# The values file that the schematic and the layout script read
proc hohga::values_text {best command commit} {
    variable finger
    variable ish_unit
    set fingers [dict get $best fingers]
    set lines [list "# hohga_core values, generated by $command at commit $commit; do not edit"]
    set add {{key value} {
        upvar lines lines
        lappend lines [format "set hohga_core(%s) %s" $key $value]
    }}
    set micron {{x} { format %.2fe-6 [expr {round($x*1e8)/100.0}] }}
    foreach key {cb1 cb2 cf1 cf2} {
        set side [apply $micron [dict get $best side_$key]]
        apply $add ${key}_w $side
        apply $add ${key}_l $side
    }
    foreach key {rf1 rf2 rs} {
        apply $add ${key}_count [dict get $best count_$key]
        apply $add ${key}_w 0.50e-6
        apply $add ${key}_l [apply $micron [dict get $best l_$key]]
    }
    apply $add me1_w [format %.2fe-6 [expr {$fingers*[dict get $finger width]*1e6}]]
    apply $add me1_ng $fingers
    set feed [expr {$fingers + [dict get $finger feed_margin]}]
    apply $add mfeed_w [format %.2fe-6 [expr {$feed*[dict get $finger feed_width]*1e6}]]
    apply $add mfeed_ng $feed
    apply $add mish_w [format %.2fe-6 [expr {[dict get $best ish]/[dict get $ish_unit current]*[dict get $ish_unit width]*1e6}]]
    lappend lines "" "# what the nodal solve predicts for these values at tt, without the strap estimates"
    foreach key {l r} {
        apply $add predicted_${key}_500m [format %.5g [dict get $best schematic_$key]]
    }
    join $lines \n
}

# The sizes of a values file as a dict of key -> number
proc hohga::read_values {path} {
    if {[catch {open $path} stream]} {
        error "cannot read the values file $path"
    }
    set values [dict create]
    foreach line [split [read $stream] \n] {
        if {[regexp {^set hohga_core\((\w+)\) (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                close $stream
                error "$path: $key is not a number: '$value'"
            }
            dict set values $key $value
        }
    }
    close $stream
    foreach key {cb1_w cb2_w cf1_w cf2_w rf1_count rf1_w rf1_l rf2_count rf2_w rf2_l rs_count rs_w rs_l mish_w} {
        if {![dict exists $values $key]} {
            error "$path has no $key"
        }
    }
    return $values
}

# The row whose l lies nearest the target, the fewer fingers on a tie
proc hohga::pick_nearest {rows target} {
    if {![llength $rows]} {
        error "no finger count to pick from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set a [expr {abs([dict get $row l] - $target)}]
        set b [expr {abs([dict get $best l] - $target)}]
        if {$a < $b || ($a == $b && [dict get $row fingers] < [dict get $best fingers])} {
            set best $row
        }
    }
    return $best
}

# Keeps the capacitors, the network and Rs of a values file, and picks the M_e1 fingers whose
# nodal L at f lies nearest the target (the lower count on a tie). This follows the extraction
# after a layout has settled, where a new network would move the floorplan again.
proc hohga::retune {args} {
    variable design_defaults
    variable cmim_kit
    variable ish_unit
    set options [dict merge $design_defaults [dict create -values tcl/hohga_core_values.tcl]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set values [hohga::read_values [dict get $options -values]]
    set netlist [dict get $options -netlist]
    if {[catch {open $netlist} stream]} {
        error "cannot read the netlist $netlist"
    }
    set text [read $stream]
    close $stream
    set target [hohga::number [dict get $options -target]]
    set f [hohga::number [dict get $options -f]]
    set extras [hohga::design_extras $options]

    # the network as drawn
    set network [dict create]
    foreach key {rf1 rf2 rs} {
        set count [dict get $values ${key}_count]
        lassign [hohga::rsil_segment [dict get $values ${key}_l] [dict get $values ${key}_w]] r c
        dict set network $key [expr {$count*$r}]
        dict set network body_$key [expr {$count*$c}]
        dict set network count_$key $count
        dict set network l_$key [dict get $values ${key}_l]
    }
    foreach key {cb1 cb2 cf1 cf2} {
        set side [dict get $values ${key}_w]
        dict set network side_$key $side
        dict set network $key [expr {[dict get $cmim_kit area]*$side*$side + [dict get $cmim_kit edge]*4*$side}]
    }
    dict set network ish [expr {[dict get $values mish_w]/[dict get $ish_unit width]*[dict get $ish_unit current]}]

    set folder [dict get $options -run]
    file mkdir $folder
    set fingers [dict get $options -fingers]
    set extras [hohga::with_node_admittances $extras $text [lindex $fingers 0] $folder $f]

    set rows {}
    foreach count $fingers {
        if {![string is integer -strict $count] || $count < 1} {
            error "M_e1 fingers must be a whole number above zero, not '$count'"
        }
        set bias [hohga::design_bias $text $count [file join $folder fingers_$count] $f]
        set params [hohga::design_params $bias [dict get $network cb1] [dict get $network cb2] $network $extras]
        set lrq [hohga::lrq $params $f]
        set row [dict merge $network [dict create fingers $count ic1 [dict get $bias xdut.xq1 ic] \
            l [dict get $lrq l] r [dict get $lrq r] q [dict get $lrq q] bias $bias]]
        lappend rows $row
    }
    set best [hohga::pick_nearest $rows $target]

    lassign [hohga::schematic_figures [dict get $best bias] [dict get $network cb1] [dict get $network cb2] \
        $network $extras $f] l r
    dict set best schematic_l $l
    dict set best schematic_r $r
    dict create best $best rows $rows
}
