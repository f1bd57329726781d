# Figures of a netlist at the drawn bias at every corner of the specification, and the rows that
# they miss: the rows of the limits file that the corner table checks, and the row l_sized of our
# own configuration at tt. With a second netlist, the rows that the first breaks and the second meets.

# min and max of a [[spec]] row of our own configuration
proc hohga::own_row {path name} {
    if {[catch {open $path} stream]} {
        error "cannot read $path"
    }
    set text [read $stream]
    close $stream
    set row ""
    foreach block [split [regsub -all {\n\[} $text "\x01\["] \x01] {
        if {[string match {\[\[spec\]\]*} $block] && [regexp "\\nname\\s*=\\s*\"$name\"" $block]} {
            set row $block
        }
    }
    if {$row eq ""} {
        error "$path has no \[\[spec\]\] row $name"
    }
    set result [dict create]
    foreach bound {min max} {
        if {![regexp "\\n$bound\\s*=\\s*(\[-+0-9.eE\]+)" $row -> value] || ![string is double -strict $value]} {
            error "row $name in $path has no $bound"
        }
        dict set result $bound $value
    }
    return $result
}

# the rows that the figures of one corner miss
proc hohga::predict_misses {figures limits sized corner} {
    set misses [hohga::corner_misses $figures $limits]
    if {$corner eq "tt"} {
        set l [dict get $figures l_500m_nh]
        if {$l < [dict get $sized min] || $l > [dict get $sized max]} {
            lappend misses l_sized
        }
    }
    return $misses
}

proc hohga::predict {args} {
    variable corner_root
    set options [dict create -netlist build/netlist/hohga_core.spice -run build/predict \
        -limits [file join $corner_root signoff hohga.limits.toml] -config [file join $corner_root signoff hohga.toml]]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set setup [hohga::corner_limits [dict get $options -limits]]
    set sized [hohga::own_row [dict get $options -config] l_sized]
    set run [dict get $options -run]
    file delete -force $run
    file mkdir $run
    variable corner_starts {}
    set copy [hohga::search_copy [dict get $options -netlist] [file join $run hohga_core_search.spice]]
    set caps [hohga::netlist_caps [dict get $options -netlist]]
    set rows {}
    foreach point [dict get $setup corners] {
        set name [dict get $point name]
        set folder [file normalize [file join $run $name]]
        set row [dict merge [dict create name $name] [hohga::datasheet_point $copy $point $folder]]
        lassign [hohga::corner_bench [dict get $point vdd] [dict get $point temp]] circuit
        dict set row misses [hohga::predict_misses $row [dict get $setup limits] $sized $name]

        # the thesis bound at this bias: eq. 3.4 for 5 nH, with Cb1 and Cb2 in C1 and C2
        set op [hohga::oppoint $copy {xdut.xq1 xdut.xq2} -hbt [dict get $point hbt] -mos [dict get $point process] \
            -res [dict get $point res] -cap [dict get $point cap] -temp [dict get $point temp] \
            -lines [concat [list ".param di=0"] $circuit] -run [file join $folder op]]
        set q1 [dict get $op xdut.xq1]
        set q2 [dict get $op xdut.xq2]
        set c1 [expr {[dict get $q1 cpi_eff] + [dict get $caps Cb1]}]
        set c2 [expr {[dict get $q2 cpi_eff] + [dict get $caps Cb2]}]
        lassign [hohga::q_eq34 [dict get $q2 gm_eff] [dict get $q1 rpi_eff] $c1 5e-9 5e8] rin34 q34
        dict set row rin_eq34 $rin34
        dict set row q_eq34 $q34
        lappend rows $row
    }
    return $rows
}

# Rin of eq. 3.4, L/(Rpi1 C1) + 1/gm2, and the Q that it allows at f: {rin q}
proc hohga::q_eq34 {gm2 rpi1 c1 l f} {
    hohga::positive gm2 $gm2 rpi1 $rpi1 c1 $c1 l $l f $f
    set rin [expr {$l/($rpi1*$c1) + 1.0/$gm2}]
    list $rin [expr {2*acos(-1)*$f*$l/$rin}]
}

# Cb1 and Cb2 of a netlist, from their drawn sides: the cmim from B1 to B2 and the one from B2
# to VSS, found by their nets, since an extracted netlist numbers its instances
proc hohga::netlist_caps {netlist} {
    variable cmim_kit
    if {[catch {open $netlist} stream]} {
        error "cannot read the netlist $netlist"
    }
    set text [read $stream]
    close $stream
    set caps [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s} $line -> a b]} {
            continue
        }
        if {![regexp -nocase {\sw=(\S+)} $line -> w] || ![regexp -nocase {\sl=(\S+)} $line -> l]} {
            error "a cmim of $netlist has no w or l: '$line'"
        }
        set ends [lsort [lmap net [list $a $b] {string tolower [regsub {__.*$} $net ""]}]]
        set named {{b1 b2} Cb1 {b2 vss} Cb2}
        if {![dict exists $named $ends]} {
            continue
        }
        set name [dict get $named $ends]
        set w [hohga::number [string map {u e-6} $w]]
        set l [hohga::number [string map {u e-6} $l]]
        dict set caps $name [expr {[dict get $cmim_kit area]*$w*$l + [dict get $cmim_kit edge]*2*($w + $l)}]
    }
    foreach name {Cb1 Cb2} {
        if {![dict exists $caps $name]} {
            error "the netlist has no $name"
        }
    }
    return $caps
}

# rows of faulty that miss where clean meets them: a list of {corner row}
proc hohga::predict_breaks {faulty clean} {
    set breaks {}
    foreach bad $faulty {
        set name [dict get $bad name]
        set good [lsearch -inline -index 1 $clean $name]
        if {$good eq ""} {
            error "the clean run has no corner $name"
        }
        foreach row [dict get $bad misses] {
            if {$row ni [dict get $good misses]} {
                lappend breaks [list $name $row]
            }
        }
    }
    return $breaks
}
