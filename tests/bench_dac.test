# The dac deck and its post script on stand-ins of known weights
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# the deck's own figures and those of benches/dac.tcl on the table the run left
proc run_dac {case} {
    set values [run_bench dac $case]
    set folder [file join $::root build tests dac_$case]
    set ::env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $::root benches dac.tcl]]
    unset ::env(SIGNOFF_DIR)
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "dac post: unparsed line \"$line\""
        }
        dict set values $name $value
    }
    return $values
}

# 31 units of 10 and 12 uA, exact but for the 10 Mohm at P (0.13 uA at 1.31 V) and the 500 kohm at
# B2 (1.44 uA at 0.72 V), which shift every code alike
test dac-bench-binary {ideal binary weights: LSB 10 and 12 uA, spans 310 and 372 uA, no DNL} -body {
    set v [run_dac dac_binary]
    list [near [dict get $v ic2_lsb_ua] 10 1e-4] [near [dict get $v ic2_span_ua] 310 1e-4] \
        [near [dict get $v ic1_lsb_ua] 12 1e-4] [near [dict get $v ic1_span_ua] 372 1e-4] \
        [expr {[dict get $v dnl_ic2_lsb] < 1e-3}] [expr {[dict get $v dnl_ic1_lsb] < 1e-3}] \
        [dict get $v ic2_monotonic] [dict get $v ic1_monotonic]
} -result {1 1 1 1 1 1 1 1}

# VDD 3.3 V, P 1.31 V and B2 0.72 V: the stand-in drops 0.5 V on the unit and 0.7 V on the
# cascode, leaving 3.3 - 1.2 - 1.31 = 0.79 V for the PMOS switch; 0.3 and 0.25 V on the NMOS pair
# leave 0.17 V
test dac-bench-headroom {drops of a stand-in with set values} -body {
    set v [run_dac dac_binary]
    list [near [dict get $v ic2_unit_vsd_v] 0.5 1e-6] [near [dict get $v ic2_cascode_vsd_v] 0.7 1e-6] \
        [near [dict get $v ic2_switch_vsd_v] 0.79 1e-6] [near [dict get $v ic1_unit_vds_v] 0.3 1e-6] \
        [near [dict get $v ic1_cascode_vds_v] 0.25 1e-6] [near [dict get $v ic1_switch_vds_v] 0.17 1e-6]
} -result {1 1 1 1 1 1}

# 100 fF from P and 50 fF from B2 in the stand-in, and 200 fF more at B2 through a switch on D4;
# the leaks beside them add only to the real part. The switch's junction adds a few fF at both
# codes and its gate some 30 fF while on, so B2 is 250 to 300 fF at code 31 and 50 to 60 fF at
# code 0.
test dac-bench-capacitance {the capacitance at each output, one port driven at a time, at both ends of the code} -body {
    set v [run_bench dac_cap dac_binary]
    set high [dict get $v b2_capacitance_ff]
    set low [dict get $v b2_capacitance_code0_ff]
    list [near [dict get $v p_capacitance_ff] 100 1e-4] [near [dict get $v p_capacitance_code0_ff] 100 1e-4] \
        [expr {$high > 250 && $high < 300}] [expr {$low > 50 && $low < 60}]
} -result {1 1 1 1}

# the MSB weighs 16.5 units: the 15 to 16 step is 0.476190 LSB wide of the mark, as in dac-hand-table
test dac-bench-heavy-msb {half a unit on the IC2 MSB gives 0.4762 LSB at the 15 to 16 step} -body {
    set v [run_dac dac_heavy_msb]
    list [dict get $v dnl_ic2_lsb] [dict get $v dnl_ic2_step] [dict get $v inl_ic2_lsb] \
        [expr {[dict get $v dnl_ic1_lsb] < 1e-3}]
} -result {0.4762 15 0.2381 1}

# D0 weighted as the MSB: code 15 reads 16 + 8 + 4 + 2 = 30 units and code 16 one unit, a step of
# -29 units, so the DNL is -30 LSB at step 15
test dac-bench-msb-on-d0 {bit weights reversed in the cell read as a non-monotonic DAC} -body {
    set v [run_dac dac_msb_on_d0]
    list [dict get $v dnl_ic2_lsb] [dict get $v dnl_ic2_step] [dict get $v ic2_monotonic] [dict get $v ic1_monotonic]
} -result {30.0000 15 0 0}

test dac-bench-no-cell {a deck without hohga_dac5 fails} -body {
    run_bench dac dac_no_cell
} -returnCodes error -match glob -result {ngspice:*}

test dac-bench-no-table {the post script fails where the run left no table} -body {
    set folder [file join $::root build tests dac_empty]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root benches dac.tcl]} message]
    unset ::env(SIGNOFF_DIR)
    list $code $message
} -match glob -result {1 {dac: no table at *}}

# code 9 of IC1 is 0.612 uA short of its settled 108 uA halfway through its hold, 0.051 LSB, just
# past the 0.05 LSB that the post script allows; 0.588 uA (0.049 LSB) passes
proc run_post {case} {
    set folder [file join $::root build tests dac_$case]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root tests cases dac_table_$case.txt] [file join $folder dac_currents.txt]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root benches dac.tcl]} message]
    unset ::env(SIGNOFF_DIR)
    list $code $message
}

test dac-bench-unsettled {the post script refuses a table whose currents still move} -body {
    run_post unsettled
} -result {1 {dac: ic1 still moves by 0.051 LSB at the end of a hold}}

test dac-bench-nearly-settled {a table that moves by 0.049 LSB is read} -body {
    lassign [run_post nearly_settled] code output
    list $code [regexp {ic1_settling_lsb = 0.0490} $output] [regexp {dnl_ic1_lsb = 0.0000} $output]
} -result {0 1 1}

cleanupTests
