# The ring deck's decay ratios against a parallel RLC with a known time constant
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# The 5 MHz ring peaks about a quarter period after the pulse at 10 ns, and the late
# window opens at 3 us, so the ratio is exp(-(3 us - 60 ns)/tau), within half a period.
set span [expr {3e-6 - 60e-9}]

test ring-decaying {tau = 1 us gives about exp(-2.94) at P and in IC2} -body {
    set v [run_bench ring ring_decaying]
    set expected [expr {exp(-$span/1e-6)}]
    list [near [dict get $v ring_p_ratio] $expected 0.2] [near [dict get $v ring_ic2_ratio] $expected 0.2]
} -result {1 1}

# A growing ring peaks at the end of each window, 1 us and 5 us.
test ring-growing {a negative resistance gives about exp(4 us/tau), far over 1} -body {
    set v [run_bench ring ring_growing]
    set expected [expr {exp(4e-6/1e-6)}]
    list [near [dict get $v ring_p_ratio] $expected 0.2] [expr {[dict get $v ring_ic2_ratio] > 1}]
} -result {1 1}

# The pulse puts 100 fC on 1 nF, 0.1 mV, long before the 5 MHz ring turns.
test ring-peak-rise {the peak excursion of P is the rise when it is the larger} -body {
    set v [run_bench ring ring_decaying]
    near [dict get $v ring_p_peak_mv] 0.1 0.03
} -result 1

# 300 fC drawn out 10 ns later leaves 0.1 exp(-10 ns/0.5 us) - 0.3 mV.
test ring-peak-dip {the peak excursion of P is the dip when it is the larger} -body {
    set v [run_bench ring ring_dip]
    near [dict get $v ring_p_peak_mv] [expr {0.3 - 0.1*exp(-10e-9/0.5e-6)}] 0.03
} -result 1

test ring-no-q2 {a cell without Q2 fails} -body {
    run_bench ring ac_series_rl
} -returnCodes error -match glob -result {ngspice:*}

cleanupTests
