# The collector and emitter of every npn13G2 in a cell, as ngspice vectors of a bench that
# instantiates the cell, for benches that watch VCE through a transient.

# Subcircuits of a netlist: name -> {ports lines}, names in lower case, continuations joined
proc hohga::subckts {text} {
    set joined {}
    foreach line [split [string tolower $text] \n] {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set cells [dict create]
    set name ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                set word
            }]
            dict set cells $name [list $ports {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match x* [lindex $words 0]]} {
            lassign [dict get $cells $name] ports body
            lappend body $words
            dict set cells $name [list $ports $body]
        }
    }
    return $cells
}

# Every npn13G2 under instance path of cell, whose ports meet the nodes given: a list of
# {instance collector emitter}, each node as the bench names it ("0" for ground)
proc hohga::hbt_terminals {cells cell path nodes} {
    lassign [dict get $cells $cell] ports body
    if {[llength $ports] != [llength $nodes]} {
        error "$path: subcircuit $cell has [llength $ports] ports, [llength $nodes] given"
    }
    set map [dict create 0 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set found {}
    foreach words $body {
        set terminals [lmap word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            set word
        }]
        set model [lindex $terminals end]
        set terminals [lrange $terminals 0 end-1]
        set named [lmap node $terminals {
            expr {[dict exists $map $node] ? [dict get $map $node] : "$path.$node"}
        }]
        set instance $path.[lindex $words 0]
        if {$model eq "npn13g2"} {
            if {[llength $named] != 4} {
                error "$instance: an npn13G2 with [llength $named] terminals"
            }
            lappend found [list $instance [lindex $named 0] [lindex $named 2]]
        } elseif {[dict exists $cells $model]} {
            lappend found {*}[hohga::hbt_terminals $cells $model $instance $named]
        }
    }
    return $found
}

# The lines of a .control block that set hbt_q2, hbt_q1 and hbt_rest, each a list of VCE
# expressions, and save the nodes they read. Q1 and Q2 are the core's xq1 and xq2; the rest
# are the other HBTs, one expression for each pair of nodes.
proc hohga::vce_control {text {cell hohga_core} {instance xdut} {nodes {p vdd 0 ibias}}} {
    set cells [hohga::subckts $text]
    if {![dict exists $cells $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set groups [dict create q2 {} q1 {} rest {}]
    set saved {}
    foreach hbt [hohga::hbt_terminals $cells $cell $instance $nodes] {
        lassign $hbt name collector emitter
        set vce [expr {$emitter eq "0" ? "v($collector)" : "v($collector)-v($emitter)"}]
        set group rest
        if {$name eq "$instance.xq2"} {
            set group q2
        } elseif {$name eq "$instance.xq1"} {
            set group q1
        }
        if {"\"$vce\"" ni [dict get $groups $group]} {
            dict lappend groups $group "\"$vce\""
        }
        foreach node [list $collector $emitter] {
            if {$node ne "0" && "v($node)" ni $saved} {
                lappend saved "v($node)"
            }
        }
    }
    foreach group {q2 q1} {
        if {[llength [dict get $groups $group]] != 1} {
            error "the netlist has no npn13G2 $instance.x$group in $cell"
        }
    }
    set lines {.control}
    dict for {group list} $groups {
        if {$list eq ""} {
            set list {"0"}
        }
        lappend lines "set hbt_$group = ( [join $list] )"
    }
    lappend lines "save [join $saved]" .endc
    return $lines
}
