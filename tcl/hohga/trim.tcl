# The trim pick: the codes whose ac figures meet the L band, rin_min and rin_wide of the limits
# file qualify; among them those that meet q_500m come first, then the L at 500 MHz nearest the
# target, then the lower code. When no code qualifies, the code with the largest worst margin of
# those rows, flagged.

namespace eval hohga {
    # row -> {figure bound}
    variable trim_rows {l_min {l_min_nh min} l_max {l_max_nh max} rin_min {rin_min_ohm min}
        rin_wide {rin_wide_ohm min} q_500m {q_500m min}}
    variable trim_columns {code l_min_nh l_max_nh l_500m_nh q_500m rin_min_ohm rin_wide_ohm}
}

# The limits of the AC rows, read from the limits file itself: row -> limit
proc hohga::trim_limits {path} {
    variable trim_rows
    set toml [hohga::limits_toml $path]
    set specs [expr {[dict exists $toml spec] ? [dict get $toml spec] : {}}]
    set limits [dict create]
    dict for {row rule} $trim_rows {
        lassign $rule figure bound
        set found {}
        foreach spec $specs {
            if {[dict exists $spec name] && [dict get $spec name] eq $row} {
                lappend found $spec
            }
        }
        if {[llength $found] != 1} {
            error "$path has [llength $found] rows named $row, not one"
        }
        set spec [lindex $found 0]
        if {![dict exists $spec $bound] || ![string is double -strict [dict get $spec $bound]]} {
            error "row $row in $path has no $bound"
        }
        dict set limits $row [dict get $spec $bound]
    }
    return $limits
}

# A table of figures per code: a header line naming the columns, then one line per code
proc hohga::trim_table {path} {
    variable trim_columns
    if {[catch {open $path} stream]} {
        error "cannot read the code table $path"
    }
    set lines {}
    foreach line [split [read $stream] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    close $stream
    if {[llength $lines] < 2} {
        error "$path has no codes"
    }
    set header [lindex $lines 0]
    foreach column $trim_columns {
        if {$column ni $header} {
            error "$path has no column $column"
        }
    }
    set rows {}
    set codes {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "$path: '$line' has [llength $line] fields, the header [llength $header]"
        }
        set row [dict create]
        foreach column $header value $line {
            if {![string is double -strict $value]} {
                error "$path: $column is not a number in '$line'"
            }
            dict set row $column $value
        }
        set code [dict get $row code]
        if {![string is integer -strict $code] || $code < 0} {
            error "$path: code '$code' is not a whole number"
        }
        if {$code in $codes} {
            error "$path: code $code appears twice"
        }
        lappend codes $code
        lappend rows $row
    }
    return $rows
}

# Margin of each row relative to its limit, positive when met: row -> margin
proc hohga::trim_margins {row limits} {
    variable trim_rows
    set margins [dict create]
    dict for {name rule} $trim_rows {
        lassign $rule figure bound
        set value [dict get $row $figure]
        set limit [dict get $limits $name]
        set scale [expr {$limit == 0 ? 1.0 : abs($limit)}]
        if {$bound eq "min"} {
            dict set margins $name [expr {($value - $limit)/$scale}]
        } else {
            dict set margins $name [expr {($limit - $value)/$scale}]
        }
    }
    return $margins
}

# The pick: dict code, qualified (1 or 0), meets_q, the figures of the code
proc hohga::trim {rows limits {target 5.0}} {
    if {![llength $rows]} {
        error "no code to pick from"
    }
    set qualified {}
    foreach row $rows {
        set margins [hohga::trim_margins $row $limits]
        set ok 1
        foreach name {l_min l_max rin_min rin_wide} {
            if {[dict get $margins $name] < 0} {
                set ok 0
            }
        }
        if {$ok} {
            lappend qualified [dict merge $row [dict create meets_q [expr {[dict get $margins q_500m] >= 0}]]]
        }
    }
    if {[llength $qualified]} {
        set best [lindex $qualified 0]
        foreach row [lrange $qualified 1 end] {
            set better 0
            if {[dict get $row meets_q] != [dict get $best meets_q]} {
                set better [dict get $row meets_q]
            } else {
                set a [expr {abs([dict get $row l_500m_nh] - $target)}]
                set b [expr {abs([dict get $best l_500m_nh] - $target)}]
                set better [expr {$a < $b || ($a == $b && [dict get $row code] < [dict get $best code])}]
            }
            if {$better} {
                set best $row
            }
        }
        return [dict merge $best [dict create qualified 1]]
    }

    # none qualifies: the largest worst margin of the qualifying rows, the lower code on a tie. Q is
    # left out, since it falls short at every code today and would pick by Q alone.
    set best {}
    foreach row $rows {
        set margins [hohga::trim_margins $row $limits]
        set worst [tcl::mathfunc::min {*}[lmap name {l_min l_max rin_min rin_wide} {dict get $margins $name}]]
        if {$best eq "" || $worst > [dict get $best worst] ||
                ($worst == [dict get $best worst] && [dict get $row code] < [dict get $best code])} {
            set best [dict merge $row [dict create worst $worst]]
        }
    }
    dict merge $best [dict create qualified 0 meets_q 0]
}
