#!/usr/bin/env tclsh
# Post script of the dac bench: DNL, INL, LSB and span of both arrays from the table of the run
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {
    set table [hohga::dac_table [file join $folder dac_currents.txt] {ic2 ic1 ic2_half ic1_half}]
    set lines {}
    foreach array {ic2 ic1} {
        set moving [hohga::dac_settling [dict get $table $array] [dict get $table ${array}_half]]
        if {$moving > 0.05} {
            error [format "dac: %s still moves by %.3f LSB at the end of a hold" $array $moving]
        }
        set figures [hohga::dac_figures [dict get $table $array]]
        lappend lines [format "dnl_%s_lsb = %.4f" $array [dict get $figures dnl]]
        lappend lines [format "dnl_%s_step = %d" $array [dict get $figures dnl_code]]
        lappend lines [format "inl_%s_lsb = %.4f" $array [dict get $figures inl]]
        lappend lines [format "%s_lsb_ua = %.4f" $array [expr {[dict get $figures lsb]*1e6}]]
        lappend lines [format "%s_span_ua = %.3f" $array [expr {[dict get $figures span]*1e6}]]
        lappend lines [format "%s_monotonic = %d" $array [dict get $figures monotonic]]
        lappend lines [format "%s_settling_lsb = %.4f" $array $moving]
    }
} message]} {
    puts stderr $message
    exit 1
}
puts [join $lines \n]
