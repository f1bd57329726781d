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
