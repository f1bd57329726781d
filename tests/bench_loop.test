# The loop bench on stand-in extracted netlists with hand-summed wire resistances
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc run_loop {case} {
    set values [dict create]
    foreach line [split [exec tclsh [file join $::root benches loop.tcl] [file join $::root tests cases $case.sp]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test loop-core {0.4 and 0.5 ohm round Cb2, 2 and 0.35 ohm round Cb1} -body {
    set v [run_loop loop_core]
    list [near [dict get $v cb2_top_ohm] 0.4 1e-6] [near [dict get $v cb2_bottom_ohm] 0.5 1e-6] \
        [near [dict get $v cb2_loop_ohm] 0.9 1e-6] [near [dict get $v cb1_loop_ohm] 2.35 1e-6]
} -result {1 1 1 1}

test loop-over {a loop of 1.01 ohm is printed as such, over the 1 ohm row} -body {
    set v [run_loop loop_over]
    near [dict get $v cb2_loop_ohm] 1.01 1e-6
} -result 1

test loop-two-caps {two capacitors from B2 to VSS are an error} -body {
    run_loop loop_two
} -returnCodes error -match glob -result {*expected one cap_cmim from b2 to vss*found 2*}

test loop-open {a bottom plate with no wire to VSS is an error} -body {
    run_loop loop_no_wire
} -returnCodes error -match glob -result {*no resistive path*}

test loop-no-cap {a netlist without the capacitors is an error} -body {
    run_loop netres_bridge
} -returnCodes error -match glob -result {*expected one cap_cmim*found 0*}

test loop-garbled {a garbled resistor value is an error} -body {
    run_loop loop_garbled
} -returnCodes error -match glob -result {*not a number: '0.3x'*}

cleanupTests
