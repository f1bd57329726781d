# hohga::design and its parts: the kit's rsil and cmim against hand figures and ngspice, the
# candidate checks just past each limit, the pick in both orders, and the sized core against an
# ngspice AC run of its schematic
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# a bias of round numbers, near the core's own at tt
proc synthetic_bias {} {
    set bias [dict create nodes [dict create p 1.02 xdut.b1 1.65 xdut.b2 0.82 xdut.c1 1.69]]
    foreach {name gm gpi cbe cbeo cmu re rb cbcp} {
        xdut.xq1 0.0125 1.25e-5 6e-15 2e-16 1.8e-15 28.5 89 1.2e-15
        xdut.xq2 0.097 1.33e-4 46e-15 2e-15 18e-15 2.85 10 7.3e-15
    } {
        set degen [expr {1 + $re*($gm + $gpi)}]
        dict set bias $name [dict create gm $gm gpi $gpi cbe $cbe cbex 0.0 cbeo $cbeo cmu $cmu re_t $re rb $rb \
            cbcp $cbcp ic [expr {$gm*0.02585}] gm_eff [expr {$gm/$degen}] rpi_eff [expr {$degen/$gpi}] \
            cpi_eff [expr {$cbe/$degen + $cbeo}]]
    }
    return $bias
}

set no_straps [dict create re1 0 rb1 0 re2 0 rb2 0 rcb1 0 rcb2 0 cgp 0.25e-12 cgb1 2e-15 cgb2 33e-15]
set sizing [dict create width 0.5e-6 segment 28e-6]

# 0.5 um x 27.85 um: 2 x 4.5/0.5 + 7 x 27.85/0.52 ohm, and 90 aF/um2 x 28.71 x 0.5 + 2 x 25 aF/um x 29.21
test design-rsil-hand {one rsil segment by hand: 392.90 ohm and 2.7525 fF of body} -body {
    lassign [hohga::rsil_segment 27.85e-6 0.5e-6] r c
    list [near $r 392.90 1e-4] [near $c 2.7525e-15 1e-4]
} -result {1 1}

test design-rsil-ngspice {one rsil segment against the kit's model in an ngspice AC run} -body {
    set folder [file join $root build tests design_rsil]
    file delete -force $folder
    set kit [hohga::spiceinit $folder]
    set deck [list "* one rsil segment" ".lib [file join $kit models cornerRES.lib] res_typ" \
        "va a 0 dc 0 ac 1" "xr a 0 n rsil w=0.5e-6 l=27.85e-6" "vn n 0 dc 0" ".control" "ac lin 1 1e9 1e9" \
        "let g = -real(i(va))" "let c = imag(i(vn))/(2*pi*1e9)" "print g" "print c" "alter va ac = 0" \
        "alter vn ac = 1" "ac lin 1 1e9 1e9" "let cbody = -imag(i(vn))/(2*pi*1e9)" "print cbody" ".endc" ".end"]
    set log [hohga::ngspice $folder [join $deck \n]]
    regexp -line {^g\s*=\s*(\S+)} $log -> g
    regexp -line {^cbody\s*=\s*(\S+)} $log -> cbody
    lassign [hohga::rsil_segment 27.85e-6 0.5e-6] r c
    list [near [expr {1.0/$g}] $r 0.005] [near $cbody $c 0.05]
} -result {1 1}

test design-rsil-string-edge {exactly five segments of 28 um, and a hair more needs six} -body {
    lassign [hohga::rsil_segment 28e-6 0.5e-6] top
    set five [hohga::rsil_string [expr {5*$top}] 0.5e-6 28e-6]
    set six [hohga::rsil_string [expr {5*$top*(1 + 1e-6)}] 0.5e-6 28e-6]
    list [lindex $five 0] [near [lindex $five 1] 28e-6 1e-9] [lindex $six 0] [expr {[lindex $six 1] < 28e-6}]
} -result {5 1 6 1}

test design-rsil-string-short {a resistance that needs a segment under 0.5 um fails} -body {
    hohga::rsil_string 20 0.5e-6 28e-6
} -returnCodes error -match glob -result {*under the kit's 0.5e-6 m}

test design-rsil-narrow {a width under the kit's 0.5 um fails} -body {
    hohga::rsil_string 5000 0.4e-6 28e-6
} -returnCodes error -match glob -result {rsil width * under the kit's*}

# 1.5 fF/um2 x 38.24^2 + 40 aF/um x 4 x 38.24 = 2.1935 + 0.0061 pF
test design-cmim-hand {a 2.1996 pF cmim is a 38.24 um square} -body {
    near [hohga::cmim_side 2.1996e-12] 38.24e-6 2e-4
} -result 1

test design-cmim-max {8 pF is drawable, 8.01 pF is not} -body {
    list [expr {[hohga::cmim_side 8e-12] > 0}] [catch {hohga::cmim_side 8.01e-12}]
} -result {1 1}

test design-cmim-min {2.2 fF fits the 1.14 um minimum side, 2.1 fF does not} -body {
    list [expr {[hohga::cmim_side 2.2e-15] >= 1.14e-6}] [catch {hohga::cmim_side 2.1e-15}]
} -result {1 1}

set netlist_text {.subckt other a b
XM_e1 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt hohga_core P VDD VSS IBIAS
XM_e1 B2 NREF VSS VSS sg13_hv_nmos w=60u l=1u ng=15 m=1
XRf1[1] P RF1N[0] B2 rsil w=0.5e-6 l=27.85e-6 m=1 b=0
XRf1[0] RF1N[0] N1 B2 rsil w=0.5e-6 l=27.85e-6 m=1 b=0
.ends}

test design-resize {only hohga_core's instance changes, every segment of a string} -body {
    set text [hohga::resize $netlist_text {M_e1 {w 72u ng 18} Rf1 {l 20e-6}}]
    list [regexp -all {w=72u l=1u ng=18} $text] [regexp -all {w=1u l=1u ng=1 } $text] [regexp -all {l=20e-6} $text]
} -result {1 1 2}

test design-resize-missing {an instance that is not there fails} -body {
    hohga::resize $netlist_text {M_feed {w 92u}}
} -returnCodes error -result {the netlist has no instance M_feed in hohga_core}

test design-resize-parameter {a parameter that the instance lacks fails} -body {
    hohga::resize $netlist_text {M_e1 {nf 18}}
} -returnCodes error -result {XM_e1 has no parameter nf}

test design-counts {segments of each string} -body {
    hohga::string_counts $netlist_text
} -result {Rf1 2}

# the pick: flattest first, then the lower IC1; both orders
set flat [dict create label flat flatness 1.05 ic1 3e-4]
set rough [dict create label rough flatness 1.10 ic1 2e-4]
set flat_low [dict create label flat_low flatness 1.05 ic1 2.5e-4]
test design-pick-order {the flatter wins in both orders} -body {
    list [dict get [hohga::pick [list $flat $rough]] label] [dict get [hohga::pick [list $rough $flat]] label]
} -result {flat flat}

test design-pick-tie {on equal flatness the lower IC1 wins in both orders} -body {
    list [dict get [hohga::pick [list $flat $flat_low]] label] [dict get [hohga::pick [list $flat_low $flat]] label]
} -result {flat_low flat_low}

test design-pick-empty {nothing to pick from fails} -body {
    hohga::pick {}
} -returnCodes error -result {no candidate to pick from}

# the candidate checks, each just inside and just past its limit
proc figures_at {args} {
    dict merge [dict create l 5e-9 l100m 5e-9 l1g 5e-9 r_wide_min 1.0] $args
}
test design-reason-l {nodal L 4.8% and 5.2% from 5 nH} -body {
    list [hohga::figure_reason [figures_at l 5.24e-9] 5e-9 0.15] [string match *5%* [hohga::figure_reason [figures_at l 5.26e-9] 5e-9 0.15]]
} -result {{} 1}

test design-reason-band {L at 100 MHz 14.8% and 15.2% below the target, at 1 GHz above it} -body {
    list [hohga::figure_reason [figures_at l100m 4.26e-9] 5e-9 0.15] \
        [string match *edge* [hohga::figure_reason [figures_at l100m 4.24e-9] 5e-9 0.15]] \
        [hohga::figure_reason [figures_at l1g 5.74e-9] 5e-9 0.15] \
        [string match *edge* [hohga::figure_reason [figures_at l1g 5.76e-9] 5e-9 0.15]]
} -result {{} 1 {} 1}

test design-reason-wide {Re(Z) of 1 mohm passes, zero fails} -body {
    list [hohga::figure_reason [figures_at r_wide_min 1e-3] 5e-9 0.15] \
        [string match Re(Z)* [hohga::figure_reason [figures_at r_wide_min 0.0] 5e-9 0.15]]
} -result {{} 1}

# V(B1) 1.65 V at 27 C, two VBEs at -1.0 mV/K: 1.784 V at -40 C and 1.534 V at 85 C; rsil at
# +3100 ppm/K: 0.7923 and 1.1798 of its 27 C value
test design-budget-cold {V(P) at -40 C of 1.349 V passes, 1.351 V is over 1.35 V} -body {
    set bias [synthetic_bias]
    list [hohga::dc_budget $bias [expr {(1.784 - 1.349)/0.7923}] 1.0] \
        [string match "V(P) is 1.351 V at -40 C*" [hohga::dc_budget $bias [expr {(1.784 - 1.351)/0.7923}] 1.0]]
} -result {{} 1}

test design-budget-hot {V(P) at 85 C of 0.501 V passes, 0.499 V is under 0.5 V} -body {
    set bias [synthetic_bias]
    list [hohga::dc_budget $bias [expr {(1.534 - 0.501)/1.1798}] 1.0] \
        [string match "V(P) is 0.499 V at 85 C*" [hohga::dc_budget $bias [expr {(1.534 - 0.499)/1.1798}] 1.0]]
} -result {{} 1}

test design-budget-vbc1 {VBC1 of +1 mV fails} -body {
    set bias [synthetic_bias]
    dict set bias nodes xdut.c1 1.649
    hohga::dc_budget $bias 0.65e-4 1e4
} -result {VBC1 is 0.001 V at 27 C, above zero}

test design-exact-network {the network lands the nodal L on the target, asked for less} -body {
    set bias [synthetic_bias]
    set network [hohga::exact_network $bias 0.2e-12 2.2e-12 300 0.5 5e-9 5e8 $sizing $no_straps]
    set l [dict get [hohga::lrq [hohga::design_params $bias 0.2e-12 2.2e-12 $network $no_straps] 5e8] l]
    list [near $l 5e-9 2e-4] [expr {[dict get $network asked] < 5e-9}] [dict get $network count_rs]
} -result {1 1 1}

test design-exact-network-out-of-reach {Cb2 so large that the node capacitances alone pass 5 nH} -body {
    dict get [hohga::exact_network [synthetic_bias] 0.2e-12 8e-12 0 0.5 5e-9 5e8 $sizing $no_straps] rejected
} -match glob -result {the nodal L is * already*}

test design-wiring {wire capacitors summed per pair of gyrator nodes; rsil joints and ground-to-ground left out} -body {
    lmap element [lsort [hohga::wiring_caps [file join $root tests cases design_wiring.spice]]] {
        lassign $element kind a b value
        list $kind $a $b [format %.3g $value]
    }
} -result {{C 0 P 1.5e-14} {C B1 B2 3e-15} {C N1 S 4e-15}}

test design-wiring-garbled {a wire capacitor without a number fails} -body {
    hohga::wiring_caps [file join $root tests cases design_wiring_garbled.spice]
} -returnCodes error -match glob -result {a capacitor of * has no value*}

test design-wiring-empty {a netlist without capacitors fails} -body {
    hohga::wiring_caps [file join $root tests cases oppoint_single.sp]
} -returnCodes error -match glob -result {* has no capacitors}

test design-wiring-missing {a netlist that does not exist fails} -body {
    hohga::wiring_caps [file join $root tests cases no_such.spice]
} -returnCodes error -match glob -result {cannot read the extracted netlist *}

test design-nearest {the L nearest the target wins in both orders, the fewer fingers on a tie} -body {
    # figures in nH that binary floating point holds exactly, so that the tie is a tie
    set near [dict create fingers 20 l 5.25]
    set far [dict create fingers 19 l 5.5]
    set twin [dict create fingers 22 l 4.75]
    list [dict get [hohga::pick_nearest [list $near $far] 5.0] fingers] \
        [dict get [hohga::pick_nearest [list $far $near] 5.0] fingers] \
        [dict get [hohga::pick_nearest [list $twin $near] 5.0] fingers] \
        [dict get [hohga::pick_nearest [list $near $twin] 5.0] fingers]
} -result {20 20 20 20}

# the two faulty copies are made from the core's own values file, one line changed in each
test design-read-values {the values file of the core, and one without a key or with a garbled value} -body {
    set path [file join $root tcl hohga_core_values.tcl]
    set stream [open $path]
    set text [read $stream]
    close $stream
    set folder [file join $root build tests design_values]
    file mkdir $folder
    foreach {name changed} [list missing [regsub -line {^set hohga_core\(cf2_w\) .*$} $text ""] \
            garbled [regsub -line {^(set hohga_core\(cb2_w\)) .*$} $text {\1 44.6um}]] {
        set stream [open [file join $folder $name.tcl] w]
        puts $stream $changed
        close $stream
    }
    set values [hohga::read_values $path]
    list [dict get $values rs_count] [catch {hohga::read_values [file join $folder missing.tcl]} message] \
        [string match "*has no cf2_w" $message] \
        [catch {hohga::read_values [file join $folder garbled.tcl]} message] \
        [string match "*cb2_w is not a number*" $message]
} -result {2 1 1 1 1}

test design-garbled {a garbled finger count fails} -body {
    hohga::design -netlist [file join $root tests cases oppoint_single.sp] -fingers abc
} -returnCodes error -match glob -result *

test design-unknown-option {an unknown option fails} -body {
    hohga::design -cb3 1p
} -returnCodes error -result {unknown option -cb3}

test design-no-netlist {a netlist that does not exist fails} -body {
    hohga::design -netlist [file join $root tests cases no_such.sp]
} -returnCodes error -match glob -result {cannot read the netlist*}

# The sized core: the nodal solve's prediction for the schematic (no strap estimates), kept in the
# values file, against an ngspice AC run of the schematic netlist at tt
test design-against-schematic {L and Re(Z) at 500 MHz within 2% of the schematic's AC run} -body {
    set predicted {}
    foreach line [split [read [set stream [open [file join $root tcl hohga_core_values.tcl]]]] \n] {
        if {[regexp {^set hohga_core\((predicted_\w+)\) (\S+)} $line -> key value]} {
            dict set predicted $key $value
        }
    }
    close $stream
    if {[dict size $predicted] != 2} {
        error "the values file holds no prediction"
    }
    set folder [file join $root build tests design_ac]
    file delete -force $folder
    set kit [hohga::spiceinit $folder]
    set deck [list "* the sized core at tt"]
    foreach {file section} {cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        lappend deck ".lib [file join $kit models $file] $section"
    }
    lappend deck ".include [file join $root build netlist hohga_core.spice]" {*}[hohga::bench_lines 3.3] \
        "iin 0 p dc 0 ac 1" ".control" "ac lin 1 5e8 5e8" "let r = real(v(p))" \
        "let l = imag(v(p))/(2*pi*5e8)" "print r" "print l" ".endc" ".end"
    set log [hohga::ngspice $folder [join $deck \n]]
    regexp -line {^r\s*=\s*(\S+)} $log -> r
    regexp -line {^l\s*=\s*(\S+)} $log -> l
    list [near $l [dict get $predicted predicted_l_500m] 0.02] [near $r [dict get $predicted predicted_r_500m] 0.02]
} -result {1 1}

# The benches' guesses at another supply: {vdd-x} worked out, and the bias cell's nets also flat
test nodesets-vdd {at 3.0 V IBIAS is guessed at 3.0 - 1.22 and PG at 3.0 - 1.12, with no braces left} -body {
    set lines [hohga::nodesets 3.0]
    list [expr {[lsearch -regexp $lines {v\(ibias\)=1\.780\s}] >= 0}] [expr {[lsearch -regexp $lines {v\(xdut\.pg\)=1\.880(\s|$)}] >= 0}] \
        [lsearch -regexp $lines {\x7b}]
} -result {1 1 -1}

test nodesets-cold {at -40 C B1 (two VBEs) sits 2 x 1.1 mV/K x 67 K above its 1.66 V, B2 one VBE} -body {
    set lines [hohga::nodesets 3.3 -40]
    list [expr {[lsearch -regexp $lines {v\(xdut\.b1\)=1\.807\s}] >= 0}] [expr {[lsearch -regexp $lines {v\(xdut\.b2\)=0\.894\s}] >= 0}] \
        [expr {[lsearch -regexp $lines {v\(ibias\)=2\.080\s}] >= 0}]
} -result {1 1 1}

test nodesets-flat {the bias cell's nets come twice, as in the schematic and as extracted} -body {
    set lines [hohga::nodesets 3.6]
    list [expr {[lsearch -regexp $lines {v\(xdut\.xbias\.ptat_gate\)=2\.330\s}] >= 0}] \
        [expr {[lsearch -regexp $lines {v\(xdut\.xbias_ptat_gate\)=2\.330\s}] >= 0}]
} -result {1 1}

test nodesets-garbled {a value that is neither a number nor vdd less a number fails} -body {
    set saved $hohga::nodeset_file
    set hohga::nodeset_file [file join $root tests cases nodeset_garbled.inc]
    try {
        hohga::nodesets 3.3
    } finally {
        set hohga::nodeset_file $saved
    }
} -returnCodes error -match glob -result {a .nodeset value in * is neither a number nor*}

test nodesets-missing {a missing guesses file fails} -body {
    set saved $hohga::nodeset_file
    set hohga::nodeset_file [file join $root tests cases no_such.inc]
    try {
        hohga::nodesets 3.3
    } finally {
        set hohga::nodeset_file $saved
    }
} -returnCodes error -match glob -result {cannot read *no_such.inc}

cleanupTests
