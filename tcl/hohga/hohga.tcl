# The hohga package: sizing and measurement of the HOHGA active inductor
package require Tcl 8.6

namespace eval hohga {}

# A value in SI units or with a SPICE suffix (5n, 4.11p, 2meg); anything else is an error.
proc hohga::number {text} {
    set scale {meg 1e6 g 1e9 t 1e12 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[gtkmunpf])?\s*$} $text -> value suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# Every named value must be a number above zero.
proc hohga::positive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "$name is not a number: '$value'"
        }
        if {$value <= 0} {
            error "$name must be above zero, not $value"
        }
    }
}

# complex numbers as {re im}

proc hohga::c+ {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc hohga::c- {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc hohga::c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc hohga::c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc hohga::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
