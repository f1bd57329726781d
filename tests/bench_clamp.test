# The clamp bench on stand-ins whose C1 impedance is worked out by hand
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc run_clamp {case} {
    set values [dict create]
    set ::env(SIGNOFF_DIR) [file join $::root build tests clamp_$case]
    try {
        set output [exec tclsh [file join $::root benches clamp.tcl] [file join $::root tests cases $case.sp]]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# 200 ohm beside 8 pF: 1/sqrt(200^-2 + (2 pi 100 MHz 8 pF)^2) = 141.0 ohm, falling above 100 MHz
test clamp-rc {the highest impedance is the 100 MHz one, 141.0 ohm} -body {
    set v [run_clamp clamp_rc]
    list [near [dict get $v zc1_100m_ohm] 141.04 1e-3] [near [dict get $v zc1_max_ohm] 141.04 1e-3]
} -result {1 1}

# 100 ohm and 100 nH in series: sqrt(100^2 + (2 pi 2 GHz 100 nH)^2) = 1260.6 ohm at the top edge
test clamp-rl {a rising impedance is read at 2 GHz, 1260.6 ohm, not at 100 MHz} -body {
    set v [run_clamp clamp_rl]
    list [near [dict get $v zc1_100m_ohm] 118.1 1e-3] [near [dict get $v zc1_max_ohm] 1260.6 1e-3]
} -result {1 1}

test clamp-no-net {a core without C1 fails} -body {
    run_clamp clamp_no_c1
} -returnCodes error -match glob -result {*no hohga_core with a net C1*}

test clamp-garbled {an element line that ngspice cannot read fails} -body {
    run_clamp clamp_garbled
} -returnCodes error -match glob -result {*clamp:*}

test clamp-missing {a missing netlist fails} -body {
    run_clamp no_such_case
} -returnCodes error -match glob -result {*no readable netlist*}

cleanupTests
