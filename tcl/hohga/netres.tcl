# Resistance between two nodes of the wire network in an extracted netlist. Only R elements count:
# a 1 A current is driven from one node to the other through the resistors of their net, and the
# node equations are solved by Gaussian elimination. A zero-ohm element joins its two nodes.

# {node node ohm} for every R element of a SPICE file, continuation lines joined
proc hohga::resistors {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase r* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "resistor line with too few fields: '$line'"
        }
        lassign $words name a b value
        if {[string first = $value] >= 0} {
            error "resistor $name has no plain value: '$line'"
        }
        set ohm [hohga::number $value]
        if {$ohm < 0} {
            error "resistor $name is negative: '$line'"
        }
        lappend found [list $a $b $ohm]
    }
    return $found
}

proc hohga::netres {path from to} {
    if {$from eq $to} {
        error "the two nodes are the same: $from"
    }
    set elements [hohga::resistors $path]

    # zero-ohm elements merge nodes
    set parent [dict create]
    set branches {}
    foreach element $elements {
        lassign $element a b ohm
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        if {$ohm == 0} {
            dict set parent [hohga::merged $parent $a] [hohga::merged $parent $b]
        } else {
            lappend branches $element
        }
    }
    foreach node [list $from $to] {
        if {![dict exists $parent $node]} {
            error "no resistor touches node $node"
        }
    }
    set from [hohga::merged $parent $from]
    set to [hohga::merged $parent $to]
    if {$from eq $to} {
        return 0.0
    }

    # the part of the network that the current can reach from the first node
    set neighbours [dict create]
    foreach branch $branches {
        lassign $branch a b ohm
        set a [hohga::merged $parent $a]
        set b [hohga::merged $parent $b]
        if {$a ne $b} {
            dict lappend neighbours $a [list $b $ohm]
            dict lappend neighbours $b [list $a $ohm]
        }
    }
    set reached [dict create $from 0]
    set queue [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach pair [dict get $neighbours $node] {
            set other [lindex $pair 0]
            if {![dict exists $reached $other]} {
                dict set reached $other [dict size $reached]
                lappend queue $other
            }
        }
    }
    if {![dict exists $reached $to]} {
        error "no resistive path between the two nodes"
    }

    # node equations with the second node as reference
    set index [dict create]
    foreach node [dict keys $reached] {
        if {$node ne $to} {
            dict set index $node [dict size $index]
        }
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    dict for {node row} $index {
        foreach pair [dict get $neighbours $node] {
            lassign $pair other ohm
            set g [expr {1.0/$ohm}]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $g}]
            if {[dict exists $index $other]} {
                set column [dict get $index $other]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $g}]
            }
        }
    }
    set current [lrepeat $size 0.0]
    lset current [dict get $index $from] 1.0
    set voltage [hohga::solve $matrix $current]
    lindex $voltage [dict get $index $from]
}

# the node that a chain of zero-ohm elements has merged this one into
proc hohga::merged {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Gaussian elimination with partial pivoting
proc hohga::solve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-300} {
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
            set factor [expr {[lindex $matrix $i $k]/$top}]
            if {$factor == 0} {
                continue
            }
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor*[lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor*[lindex $vector $k]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j]*[lindex $result $j]}]
        }
        lset result $i [expr {$sum/[lindex $matrix $i $i]}]
    }
    return $result
}
