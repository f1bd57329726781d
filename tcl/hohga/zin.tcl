# Port impedance of the gyrator from a nodal solve of its small-signal circuit. With re, rb, Cmu,
# the node capacitances and the series resistances all zero it is the exact eq. 2.3 of the thesis;
# each of them adds the element where it sits in the drawn circuit:
#
#   Q2: collector P, base B2 through rb2, emitter to ground through re2, Cmu2 from its inner base to P
#   Q1: collector C1, base B1 through rb1, emitter to B2 through re1, Cmu1 from its inner base to C1
#   Rf1 || Cf1 from P to N1, Rf2 || Cf2 from N1 to B1 (through rs when given)
#   Cb1 from B1 to B2 and Cb2 from B2 to ground, each in series with its loop resistance rcb1, rcb2
#   cgp, cgn1 and cgb1 from P, N1 and B1 to ground
#   crf1, crf2, crs: the body capacitance of each rsil string, its body on B2; a string with a
#   body is drawn as a ladder of `sections` equal RC sections (4 unless given), since one pi
#   section puts L about 3% high at 500 MHz for strings of about 12 kohm
#   extra: a list of {R|C node node value} elements among P N1 S B1 B2 C1 and 0 (S is the node
#   between Rf2 and rs), for the rsil bodies and anything else that sits between two of them.
#   Q1's collector C1 is at AC ground unless an extra element names it.
#
# The parameters are a dict; gm1 gm2 rpi1 rpi2 cpi1 cpi2 (intrinsic, re not folded in) and
# rf1 cf1 rf2 cf2 are needed, the others default to zero.

namespace eval hohga {
    variable zin_required {gm1 gm2 rpi1 rpi2 cpi1 cpi2 rf1 cf1 rf2 cf2}
    variable zin_optional {re1 re2 rb1 rb2 cmu1 cmu2 cb1 cb2 rcb1 rcb2 cgp cgn1 cgb1 rs crf1 crf2 crs sections}
    variable zin_nodes {P N1 S B1 B2 C1 0}
}

proc hohga::zin_check {params} {
    variable zin_required
    variable zin_optional
    variable zin_nodes
    foreach key [dict keys $params] {
        if {$key eq "extra"} {
            foreach element [dict get $params extra] {
                if {[llength $element] != 4} {
                    error "an extra element is not {R|C node node value}: '$element'"
                }
                lassign $element kind a b value
                if {$kind ni {R C} || $a ni $zin_nodes || $b ni $zin_nodes} {
                    error "an extra element is not {R|C node node value} among $zin_nodes: '$element'"
                }
                hohga::positive "the extra $kind from $a to $b" $value
            }
            continue
        }
        if {$key ni $zin_required && $key ni $zin_optional} {
            error "unknown circuit value '$key'"
        }
    }
    foreach key $zin_required {
        if {![dict exists $params $key]} {
            error "the circuit needs a value for $key"
        }
        hohga::positive $key [dict get $params $key]
    }
    foreach key $zin_optional {
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
            if {![string is double -strict $value] || $value < 0} {
                error "$key must be a number of zero or more, not '$value'"
            }
        }
    }
}

# Z(f) at the port P as {re im}
proc hohga::zin {params f} {
    hohga::zin_check $params
    hohga::positive f $f
    foreach key {re1 re2 rb1 rb2 cmu1 cmu2 cb1 cb2 rcb1 rcb2 cgp cgn1 cgb1 rs crf1 crf2 crs} {
        set $key [expr {[dict exists $params $key] ? double([dict get $params $key]) : 0.0}]
    }
    set sections [expr {[dict exists $params sections] ? [dict get $params sections] : 4}]
    if {![string is integer -strict $sections] || $sections < 1} {
        error "sections must be a whole number above zero, not '$sections'"
    }
    dict unset params sections
    set extra [expr {[dict exists $params extra] ? [dict get $params extra] : {}}]
    dict unset params extra
    dict with params {}
    set w [expr {2*acos(-1)*$f}]

    # nodes; a zero series resistance joins its two nodes
    set nodes {P N1 B1 B2}
    foreach {name body} [list rf1 $crf1 rf2 $crf2 rs $crs] {
        if {$body > 0} {
            for {set k 1} {$k < $sections} {incr k} {
                lappend nodes $name.$k
            }
        }
    }
    foreach {inner outer r} [list S B1 $rs B1i B1 $rb1 E1i B2 $re1 B2i B2 $rb2 E2i 0 $re2] {
        if {$r > 0} {
            lappend nodes $inner
        } else {
            set alias($inner) $outer
        }
    }
    if {[lsearch -index 1 $extra C1] >= 0 || [lsearch -index 2 $extra C1] >= 0} {
        lappend nodes C1
    } else {
        set alias(C1) 0
    }
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]

    # admittance y between nodes a and b (0 is ground)
    set stamp {{a b y} {
        upvar matrix matrix index index alias alias
        foreach name {a b} {
            set node [set $name]
            while {[info exists alias($node)]} {
                set node $alias($node)
            }
            set $name [expr {$node eq "0" ? -1 : [dict get $index $node]}]
        }
        if {$a == $b} {
            return
        }
        foreach {i j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
            if {$i >= 0 && $j >= 0} {
                set y2 [list [expr {$sign*[lindex $y 0]}] [expr {$sign*[lindex $y 1]}]]
                lset matrix $i $j [hohga::c+ [lindex $matrix $i $j] $y2]
            }
        }
    }}
    # current g (V(p) - V(q)) flowing out of node from and into node to
    set transconductance {{from to p q g} {
        upvar matrix matrix index index alias alias
        foreach name {from to p q} {
            set node [set $name]
            while {[info exists alias($node)]} {
                set node $alias($node)
            }
            set $name [expr {$node eq "0" ? -1 : [dict get $index $node]}]
        }
        foreach {row sign} [list $from 1 $to -1] {
            if {$row < 0} {
                continue
            }
            foreach {column part} [list $p 1 $q -1] {
                if {$column >= 0} {
                    lset matrix $row $column [hohga::c+ [lindex $matrix $row $column] [list [expr {$sign*$part*$g}] 0.0]]
                }
            }
        }
    }}
    set rc {{r c w} { list [expr {1.0/$r}] [expr {$w*$c}] }}
    set series {{r c w} {
        # r in series with c
        if {$c == 0} { return {0.0 0.0} }
        if {$r == 0} { return [list 0.0 [expr {$w*$c}]] }
        hohga::c/ {1.0 0.0} [list $r [expr {-1.0/($w*$c)}]]
    }}

    # the feedback network; a string with a body is a ladder with its body on B2
    set string {{name from to r body sections w} {
        upvar stamp stamp
        if {$body == 0} {
            uplevel 1 [list apply $stamp $from $to [list [expr {1.0/$r}] 0.0]]
            return
        }
        set nodes [list $from]
        for {set k 1} {$k < $sections} {incr k} {
            lappend nodes $name.$k
        }
        lappend nodes $to
        set y [list [expr {$sections/$r}] 0.0]
        set half [list 0.0 [expr {$w*$body/$sections/2}]]
        for {set k 0} {$k < $sections} {incr k} {
            uplevel 1 [list apply $stamp [lindex $nodes $k] [lindex $nodes $k+1] $y]
            uplevel 1 [list apply $stamp [lindex $nodes $k] B2 $half]
            uplevel 1 [list apply $stamp [lindex $nodes $k+1] B2 $half]
        }
    }}
    apply $string rf1 P N1 $rf1 $crf1 $sections $w
    apply $stamp P N1 [list 0.0 [expr {$w*$cf1}]]
    apply $string rf2 N1 S $rf2 $crf2 $sections $w
    apply $stamp N1 S [list 0.0 [expr {$w*$cf2}]]
    if {$rs > 0} {
        apply $string rs S B1 $rs $crs $sections $w
    }
    apply $stamp B1 B2 [apply $series $rcb1 $cb1 $w]
    apply $stamp B2 0 [apply $series $rcb2 $cb2 $w]
    foreach {node c} [list P $cgp N1 $cgn1 B1 $cgb1] {
        apply $stamp $node 0 [list 0.0 [expr {$w*$c}]]
    }
    foreach element $extra {
        lassign $element kind a b value
        if {$kind eq "R"} {
            apply $stamp $a $b [list [expr {1.0/$value}] 0.0]
        } else {
            apply $stamp $a $b [list 0.0 [expr {$w*$value}]]
        }
    }
    foreach {inner outer r} [list B1i B1 $rb1 E1i B2 $re1 B2i B2 $rb2 E2i 0 $re2] {
        if {$r > 0} {
            apply $stamp $inner $outer [list [expr {1.0/$r}] 0.0]
        }
    }
    apply $stamp B1i E1i [apply $rc $rpi1 $cpi1 $w]
    apply $stamp B2i E2i [apply $rc $rpi2 $cpi2 $w]
    apply $stamp B1i C1 [list 0.0 [expr {$w*$cmu1}]]
    apply $stamp B2i P [list 0.0 [expr {$w*$cmu2}]]
    apply $transconductance C1 E1i B1i E1i $gm1
    apply $transconductance P E2i B2i E2i $gm2

    set current [lrepeat $size {0.0 0.0}]
    lset current [dict get $index P] {1.0 0.0}
    lindex [hohga::csolve $matrix $current] [dict get $index P]
}

# L, R and Q at f
proc hohga::lrq {params f} {
    lassign [hohga::zin $params $f] r x
    dict create l [expr {$x/(2*acos(-1)*$f)}] r $r q [expr {$x/$r}]
}

# Complex Gaussian elimination with partial pivoting
proc hohga::csolve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {[hohga::cabs [lindex $matrix $i $k]] > [hohga::cabs [lindex $matrix $pivot $k]]} {
                set pivot $i
            }
        }
        if {[hohga::cabs [lindex $matrix $pivot $k]] < 1e-300} {
            error "singular node equations"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        set top [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [hohga::c/ [lindex $matrix $i $k] $top]
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [hohga::c- [lindex $matrix $i $j] [hohga::c* $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [hohga::c- [lindex $vector $i] [hohga::c* $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [hohga::c- $sum [hohga::c* [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [hohga::c/ $sum [lindex $matrix $i $i]]
    }
    return $result
}
