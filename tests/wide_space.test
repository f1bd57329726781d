# rules/wide_space.py on drawn test layouts, against hand-worked spaces and the kit's deck
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set folder [file join $root build tests wide_space]
file delete -force $folder
file mkdir $folder
set cases [file join $folder cases.gds]
exec klayout -b -r [file join $root tests cases wide_space_layouts.py] -rd output=$cases 2>@1

# the script's report as {status lines}, status 0 for a clean cell; args override gds, cell or rules
proc wide_space {cell args} {
    set settings [dict merge [dict create gds $::cases cell $cell] $args]
    set command [list klayout -b -r [file join $::root rules wide_space.py]]
    dict for {key value} $settings {
        lappend command -rd $key=$value
    }
    set status [catch {exec {*}$command 2>@1} output]
    list $status [split $output \n]
}

# {RULE count ...} of the rules that the report names, and the total as "all"
proc counts {report} {
    set found [dict create]
    foreach line [lindex $report 1] {
        if {[regexp {^\w+/(\S+): (\d+) of } $line -> rule count]} {
            dict set found $rule $count
        } elseif {[regexp {^\w+: (\d+) wide-line spacing violations in 11 rules$} $line -> total]} {
            dict set found all $total
        }
    }
    return $found
}

proc places {report rule} {
    foreach line [lindex $report 1] {
        if {[regexp "^\\w+/[string map {. \\.} $rule]: \\d+ of '\[^'\]*' at (.*)\$" $line -> text]} {
            return $text
        }
    }
    return ""
}

# the message of the script's own failure
proc failure {report} {
    foreach line [lindex $report 1] {
        if {[regexp {wide_space: (.*)$} $line -> message]} {
            return $message
        }
    }
    return "no message"
}

# Metal1 beside a 2 um plate: 0.2 um lines from y = 1 to 3

test wide-space-m1-past {0.215 um beside the plate breaks M1.e once, in the middle of the gap} -body {
    set report [wide_space m1_e_past]
    list [lindex $report 0] [counts $report] [places $report M1.e]
} -result {1 {M1.e 1 all 1} {(2.1075, 2)}}

test wide-space-m1-at {0.22 um is the rule's space, which passes} -body {
    counts [wide_space m1_e_at]
} -result {all 0}

test wide-space-m1-mirror {the narrow line on the plate's left} -body {
    set report [wide_space m1_e_mirror]
    list [counts $report] [places $report M1.e]
} -result {{M1.e 1 all 1} {(-0.1075, 2)}}

test wide-space-run-at {a run of exactly 1 um passes} -body {
    counts [wide_space m1_run_at]
} -result {all 0}

test wide-space-run-past {a run of 1.01 um breaks M1.e} -body {
    counts [wide_space m1_run_past]
} -result {M1.e 1 all 1}

test wide-space-width-at {two lines of exactly 0.3 um are not wide} -body {
    counts [wide_space m1_width_at]
} -result {all 0}

test wide-space-width-past {a line of 0.31 um is} -body {
    counts [wide_space m1_width_past]
} -result {M1.e 1 all 1}

# two wide lines side by side, where the kit's deck reports nothing
test wide-space-both-wide {two wide lines 0.2 um apart over 1.36 um} -body {
    set report [wide_space m1_both_wide]
    list [counts $report] [places $report M1.e]
} -result {{M1.e 1 all 1} {(18.625, 59.2)}}

test wide-space-two-sides {a line on each side, listed left to right} -body {
    set report [wide_space m1_two_sides]
    list [counts $report] [places $report M1.e]
} -result {{M1.e 2 all 2} {(-0.1, 2), (2.1, 3.75)}}

test wide-space-notch {a 0.2 um slot, 2 um deep, between two wide arms of one polygon} -body {
    counts [wide_space m1_notch]
} -result {M1.e 1 all 1}

# M1.f: 10.5 um lines over a 12 um run

test wide-space-m1f-past {0.5 um keeps M1.e but breaks M1.f} -body {
    counts [wide_space m1_f_past]
} -result {M1.f 1 all 1}

test wide-space-m1f-at {0.6 um passes} -body {
    counts [wide_space m1_f_at]
} -result {all 0}

# Metal2 to Metal5 share Mn.e's 0.24 um beside lines over 0.39 um

test wide-space-m2-past {0.23 um on Metal2} -body {
    counts [wide_space m2_e_past]
} -result {M2.e 1 all 1}

test wide-space-m2-at {0.24 um on Metal2} -body {
    counts [wide_space m2_e_at]
} -result {all 0}

test wide-space-m5-past {0.23 um on Metal5} -body {
    counts [wide_space m5_e_past]
} -result {M5.e 1 all 1}

test wide-space-tm2 {4.9 um beside a 6 um TopMetal2 plate over 60 um} -body {
    counts [wide_space tm2_br_past]
} -result {TM2.bR 1 all 1}

test wide-space-tm2-inductor {the same under the inductor marker} -body {
    counts [wide_space tm2_br_inductor]
} -result {all 0}

# The kit's deck finds every pair that has one narrow line, so the two agree on kit_compare. Its
# run exits 1 when it finds anything, so only its report is read.
test wide-space-kit {M1.e 4 times, M1.f, M2.e, M5.e and TM2.bR once each, by both} -body {
    set run [file join $folder kit]
    catch {
        exec python3 [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py] \
            --path=$cases --topcell=kit_compare --run_dir=$run \
            --table=metal1 --table=metaln --table=topmetal2 --no_density >& [file join $folder kit.out]
    }
    set kit [dict create]
    foreach path [glob -nocomplain -directory $run *.lyrdb] {
        set stream [open $path]
        foreach {- rule} [regexp -all -inline {<category>'([^']+)'</category>} [read $stream]] {
            dict incr kit $rule
        }
        close $stream
    }
    set ours [counts [wide_space kit_compare]]
    dict unset ours all
    list [lsort -stride 2 $ours] [lsort -stride 2 $kit]
} -result {{M1.e 4 M1.f 1 M2.e 1 M5.e 1 TM2.bR 1} {M1.e 4 M1.f 1 M2.e 1 M5.e 1 TM2.bR 1}}

# inputs that must fail

test wide-space-no-gds {a layout that is not there} -body {
    set report [wide_space m1_e_at gds [file join $folder none.gds]]
    list [lindex $report 0] [failure $report]
} -match glob -result {1 {cannot read */none.gds*}}

test wide-space-no-cell {a cell that the layout does not hold} -body {
    set report [wide_space nocell]
    list [lindex $report 0] [failure $report]
} -match glob -result {1 {*has no cell nocell}}

test wide-space-garbled-gds {a text file in place of the layout} -body {
    set report [wide_space m1_e_at gds [file join $root tests cases wide_space_rules_short.json]]
    list [lindex $report 0] [failure $report]
} -match glob -result {1 {cannot read *}}

test wide-space-no-settings {no cell given} -body {
    set status [catch {exec klayout -b -r [file join $root rules wide_space.py] -rd gds=$cases 2>@1} output]
    list $status [failure [list $status [split $output \n]]]
} -result {1 {give -rd gds=FILE -rd cell=NAME}}

test wide-space-rules-short {a rule table without TM2.bR's run} -body {
    set report [wide_space m1_e_at rules [file join $root tests cases wide_space_rules_short.json]]
    list [lindex $report 0] [failure $report]
} -result {1 {TM2.bR: the kit's table has no number for TM2_bR, TM2_bR_w or TM2_bR_cr}}

test wide-space-rules-garbled {a rule table that is no JSON} -body {
    set report [wide_space m1_e_at rules [file join $root tests cases wide_space_rules_garbled.json]]
    list [lindex $report 0] [failure $report]
} -match glob -result {1 {cannot read the kit's rule values in *}}

test wide-space-rules-missing {no rule table} -body {
    set report [wide_space m1_e_at rules [file join $folder none.json]]
    list [lindex $report 0] [failure $report]
} -match glob -result {1 {cannot read the kit's rule values in *}}

cleanupTests
