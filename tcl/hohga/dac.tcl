# DNL, INL and span of the trim DAC from its output currents at the 32 codes
namespace eval hohga {}

# Endpoint LSB: (I31 - I0)/31. A step's DNL is its size over the LSB less one, a code's INL its
# distance from the line through I0 and I31, both in LSB. The worst is the largest magnitude, and
# dnl_code names the lower code of that step, the first one on a tie.
proc hohga::dac_figures {currents} {
    if {[llength $currents] != 32} {
        error "dac: 32 currents needed, one per code, got [llength $currents]"
    }
    foreach value $currents {
        if {![string is double -strict $value]} {
            error "dac: current \"$value\" is no number"
        }
    }
    set first [lindex $currents 0]
    set span [expr {[lindex $currents 31] - $first}]
    if {$span <= 0} {
        error "dac: the current at code 31 is not above that at code 0 (span $span)"
    }
    set lsb [expr {$span/31.0}]

    set dnl 0.0
    set dnl_code 0
    set monotonic 1
    for {set code 0} {$code < 31} {incr code} {
        set step [expr {[lindex $currents [expr {$code + 1}]] - [lindex $currents $code]}]
        if {$step <= 0} {
            set monotonic 0
        }
        set error [expr {abs($step/$lsb - 1.0)}]
        if {$error > $dnl} {
            set dnl $error
            set dnl_code $code
        }
    }

    set inl 0.0
    for {set code 0} {$code < 32} {incr code} {
        set error [expr {abs(([lindex $currents $code] - $first)/$lsb - $code)}]
        if {$error > $inl} {
            set inl $error
        }
    }
    return [dict create lsb $lsb span $span dnl $dnl dnl_code $dnl_code inl $inl monotonic $monotonic]
}

# The table that benches/dac.sp writes with wrdata: a header of vector names, then the code and
# one column a vector; lines that begin with # are skipped. Returns a dict of the named
# columns, each a list in code order.
proc hohga::dac_table {path names} {
    if {![file readable $path]} {
        error "dac: no table at $path"
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream

    set number 0
    set header {}
    set table [dict create]
    set code 0
    foreach line $lines {
        incr number
        if {[string match #* [string trimleft $line]]} {
            continue
        }
        if {$header eq {}} {
            set header $line
            set columns {}
            foreach name $names {
                set index [lsearch -exact $header $name]
                if {$index < 0} {
                    error "dac: the table has no column $name"
                }
                lappend columns $index
                dict set table $name {}
            }
            continue
        }
        if {[llength $line] != [llength $header]} {
            error "dac: line $number has [llength $line] fields, the header [llength $header]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "dac: \"$value\" on line $number is no number"
            }
        }
        if {abs([lindex $line 0] - $code) > 1e-6} {
            error "dac: line $number is for code [format %g [lindex $line 0]], not $code"
        }
        foreach name $names index $columns {
            dict lappend table $name [lindex $line $index]
        }
        incr code
    }
    if {$header eq {}} {
        error "dac: the table at $path is empty"
    }
    if {$code != 32} {
        error "dac: the table holds $code codes, not 32"
    }
    return $table
}

# Worst difference between the currents at the end of each hold and halfway through it, in LSB
# of the settled table: the bench steps the code through a transient, and a current that still
# moves at the end of its hold is no DC figure.
proc hohga::dac_settling {settled half} {
    set lsb [dict get [hohga::dac_figures $settled] lsb]
    if {[llength $half] != 32} {
        error "dac: 32 currents needed halfway through the holds, got [llength $half]"
    }
    set worst 0.0
    foreach late $settled early $half {
        if {![string is double -strict $early]} {
            error "dac: current \"$early\" is no number"
        }
        set worst [expr {max($worst, abs($late - $early)/$lsb)}]
    }
    return $worst
}
