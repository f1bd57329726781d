# hohga::corners: its fit, spans, search, limits reader, netlist copy and rows, and one cross-check
# of the search against the ac bench of sign-off on the real core at tt
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc case {name} { file join $::root tests cases $name }

# temperature exponent

test corners-exponent-square {IC1 = k T^2 exactly gives n = 2.000} -body {
    set pairs [lmap temp {-40 27 85} {list $temp [expr {3e-9*($temp + 273.15)**2}]}]
    format %.3f [hohga::temperature_exponent $pairs]
} -result 2.000

test corners-exponent-order {the points in either order give the same n} -body {
    set pairs {{-40 0.185e-3} {27 0.307e-3} {85 0.453e-3}}
    set forward [hohga::temperature_exponent $pairs]
    set backward [hohga::temperature_exponent [lreverse $pairs]]
    list [expr {abs($forward - $backward) < 1e-12}] [expr {$forward > 1.5 && $forward < 2.5}]
} -result {1 1}

test corners-exponent-one-temperature {points at one temperature give no fit} -body {
    hohga::temperature_exponent {{27 1e-4} {27 2e-4}}
} -returnCodes error -result {the fit needs points at two temperatures at least}

test corners-exponent-garbled {a current that is no number is an error} -body {
    hohga::temperature_exponent {{-40 1e-4} {27 high}}
} -returnCodes error -result {not a current above zero: 'high'}

test corners-exponent-zero-current {a current of zero is an error} -body {
    hohga::temperature_exponent {{-40 1e-4} {27 0}}
} -returnCodes error -result {not a current above zero: '0'}

# spans

test corners-span {greatest and least with where they lie, and the ratio} -body {
    set span [hohga::span {tt 3e-4 slow_hot 6.5e-4 fast_cold 1.3e-4}]
    list [dict get $span max_at] [dict get $span min_at] [format %.3f [dict get $span ratio]]
} -result {slow_hot fast_cold 5.000}

test corners-span-reversed {the same values in the other order} -body {
    set span [hohga::span {fast_cold 1.3e-4 slow_hot 6.5e-4 tt 3e-4}]
    list [dict get $span max_at] [dict get $span min_at] [format %.3f [dict get $span ratio]]
} -result {slow_hot fast_cold 5.000}

test corners-span-garbled {a value that is no number is an error} -body {
    hohga::span {tt 3e-4 slow_hot -}
} -returnCodes error -result {the value of slow_hot is not a number above zero: '-'}

test corners-span-one {one value makes no span} -body {
    hohga::span {tt 3e-4}
} -returnCodes error -result {a span needs two name and value pairs at least}

# search on L = 2 + (x + 0.3)^-1.5, which meets 5 at x = 3^(-2/3) - 0.3

proc falling {x} {
    incr ::calls
    expr {2.0 + ($x + 0.3)**-1.5}
}

test corners-search-root {the root to its tolerance, within the run bound} -body {
    set ::calls 0
    set found [hohga::find_target falling 5.0 -0.25 1.2 -start 0.0 -offset 0.3 -tolerance 1e-4 -runs 12]
    set expected [expr {3.0**(-2.0/3) - 0.3}]
    list [expr {abs([dict get $found value] - 5.0) <= 5e-4}] [expr {abs([dict get $found x] - $expected) < 1e-3}] \
        [expr {$::calls == [dict get $found runs] && $::calls <= 12}]
} -result {1 1 1}

test corners-search-no-offset {without the first-step law the bracket still finds the root} -body {
    set ::calls 0
    set found [hohga::find_target falling 5.0 -0.25 1.2 -start 1.0 -runs 12]
    list [expr {abs([dict get $found value] - 5.0) <= 5e-3}] [expr {$::calls <= 12}]
} -result {1 1}

test corners-search-resonance {values at or below zero count as above the target, and the root is still found} -body {
    set ::calls 0
    set found [hohga::find_target {apply {{x} {
        incr ::calls
        expr {$x < -0.1 ? -3.0 : 2.0 + ($x + 0.3)**-1.5}
    }}} 5.0 -0.25 1.2 -start -0.25 -runs 12]
    list [expr {abs([dict get $found value] - 5.0) <= 5e-3}] [expr {$::calls <= 12}]
} -result {1 1}

test corners-search-above {a target below every value fails, the nearest at the top of the range} -body {
    set ::calls 0
    hohga::find_target falling 2.1 -0.25 1.2 -start 0.0 -offset 0.3
} -returnCodes error -match glob -result {the value stays above 2.1 up to x = 1.2: the nearest value is 2.5*at x = 1.2}

test corners-search-below {a target above every value fails, the nearest at the bottom of the range} -body {
    set ::calls 0
    hohga::find_target falling 150 -0.25 1.2 -start 0.0 -offset 0.3
} -returnCodes error -match glob -result {the value stays below 150 down to x = -0.25: *}

test corners-search-runs {a run bound too small to converge fails after exactly that many runs} -body {
    set ::calls 0
    set code [catch {hohga::find_target falling 5.0 -0.25 1.2 -start 1.2 -tolerance 1e-9 -runs 3} message options]
    list $code $::calls [lindex [dict get $options -errorcode] end] [string match "no value within*in 3 runs:*" $message]
} -result {1 3 3 1}

test corners-search-garbled {a function that gives no number is an error} -body {
    hohga::find_target {apply {{x} {return nan?}}} 5.0 -0.25 1.2
} -returnCodes error -match glob -result {the search function gave 'nan?' at *}

# limits reader

test corners-limits-good {corners with typical defaults, and the four limits} -body {
    set setup [hohga::corner_limits [case corners_good.toml]]
    set corners [dict get $setup corners]
    list [lmap corner $corners {dict get $corner name}] [dict get [lindex $corners 0] hbt] \
        [dict get [lindex $corners 1] cap] [dict get [lindex $corners 1] vdd] [dict get $setup limits]
} -result {{tt slow_cold} typ wcs 3.0 {l_min 4.0 l_max 6.0 rin_min 0.01 rin_wide 0.02}}

test corners-limits-garbled {a line that is no key = value is an error} -body {
    hohga::corner_limits [case corners_garbled.toml]
} -returnCodes error -match glob -result {*corners_garbled.toml line 6 is not a key = value*}

test corners-limits-missing {a missing file is an error} -body {
    hohga::corner_limits [case corners_no_such.toml]
} -returnCodes error -match glob -result {cannot read the limits file *}

test corners-limits-nokit {a process that is no corner of the kit is an error} -body {
    hohga::corner_limits [case corners_nokit.toml]
} -returnCodes error -match glob -result {corner tt in * names process 'nokit', which is not a corner of the kit's mos library}

test corners-limits-no-row {a missing row is an error} -body {
    hohga::corner_limits [case corners_no_row.toml]
} -returnCodes error -match glob -result {* has 0 rows named rin_wide, not one}

test corners-points {the corners, tt at both temperature extremes and eight crossings} -body {
    set points [hohga::corner_points [dict get [hohga::corner_limits [case corners_good.toml]] corners]]
    set crossing [lindex $points end]
    list [llength $points] [lmap point [lrange $points 0 3] {dict get $point name}] \
        [lmap key {name process hbt res cap vdd temp} {dict get $crossing $key}] \
        [lmap point [hohga::tt_points $points] {dict get $point name}]
} -result {11 {tt slow_cold tt_cold hbt_slow_cold_3v0} {hbt_fast_hot_3v3 ff bcs wcs wcs 3.3 27.0} {tt tt_cold}}

test corners-points-reversed {the corners in the other order give the same extremes} -body {
    set corners [lreverse [dict get [hohga::corner_limits [case corners_good.toml]] corners]]
    set points [hohga::corner_points $corners]
    lmap point [lrange $points 2 end] {list [dict get $point name] [dict get $point vdd] [dict get $point temp]}
} -result {{tt_cold 3.3 -40.0} {hbt_slow_cold_3v0 3.0 -40.0} {hbt_slow_cold_3v3 3.3 -40.0} {hbt_slow_hot_3v0 3.0 27.0} {hbt_slow_hot_3v3 3.3 27.0} {hbt_fast_cold_3v0 3.0 -40.0} {hbt_fast_cold_3v3 3.3 -40.0} {hbt_fast_hot_3v0 3.0 27.0} {hbt_fast_hot_3v3 3.3 27.0}}

test corners-points-no-tt {corners without a typical tt corner are an error} -body {
    hohga::corner_points {{name slow process ss hbt wcs res wcs cap wcs vdd 3.0 temp -40}}
} -returnCodes error -result {no corner with process tt and typical HBT, R and C}

test corners-gaps {a point with no result and an undecided fit are gaps; a full table has none} -body {
    set full {rows {{name tt}} ic1_span {} gm12_span {} exponent 2.0}
    set partial {rows {{name tt} {name slow_hot failed {ngspice failed}}} ic1_span {} gm12_span {}}
    list [hohga::corner_gaps $full] [hohga::corner_gaps $partial]
} -result {{} {{no result at slow_hot} {the temperature exponent is undecided}}}

# netlist copy

proc copy_of {name} {
    set path [file join $::root build tests corners_copy.spice]
    file mkdir [file dirname $path]
    hohga::search_copy [case $name] $path
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    return $lines
}

test corners-copy {the two sources land in hohga_core just before its .ends, the other subckts untouched} -body {
    set lines [copy_of corners_core.spice]
    set ends [lsearch -exact $lines ".ENDS hohga_core"]
    list [string match "* Generated by hohga::search_copy*" [lindex $lines 0]] [lrange $lines $ends-2 $ends] \
        [llength [lsearch -all -regexp $lines {^I_}]] [lindex $lines [lsearch -exact $lines ".subckt last x y"]+2]
} -result {1 {{I_search B2 VSS dc {di}} {I_feed VDD C1 dc {di}} {.ENDS hohga_core}} 2 .ends}

test corners-copy-no-core {a netlist without hohga_core is an error} -body {
    copy_of corners_no_core.spice
} -returnCodes error -match glob -result {*corners_no_core.spice has no subckt hohga_core}

test corners-copy-moved-q1 {a Q1 whose emitter is not B2 is an error} -body {
    copy_of corners_moved_q1.spice
} -returnCodes error -match glob -result {*has no single XQ1 in hohga_core with collector C1 and emitter B2}

test corners-copy-missing {a missing netlist is an error} -body {
    copy_of corners_no_such.spice
} -returnCodes error -match glob -result {cannot read the netlist *}

# rows missed

set limits {l_min 4.0 l_max 6.0 rin_min 0.01 rin_wide 0.02}
set inside {l_min_nh 4.0 l_max_nh 6.0 rin_min_ohm 0.0101 rin_wide_ohm 0.0201}

test corners-misses-at-limits {an L band on its limits and Re(Z) just above them miss nothing} -body {
    hohga::corner_misses $inside $limits
} -result {}

test corners-misses-past {just past each limit, one at a time} -body {
    lmap {key value} {l_min_nh 3.999 l_max_nh 6.001 rin_min_ohm 0.01 rin_wide_ohm 0.02} {
        hohga::corner_misses [dict replace $inside $key $value] $limits
    }
} -result {l_min l_max rin_min rin_wide}

test corners-misses-all {every row at once, in row order} -body {
    hohga::corner_misses {l_min_nh 3.9 l_max_nh 6.1 rin_min_ohm -1 rin_wide_ohm 0} $limits
} -result {l_min l_max rin_min rin_wide}

test corners-misses-garbled {a figure that is no number is an error} -body {
    hohga::corner_misses [dict replace $inside rin_wide_ohm nan?] $limits
} -returnCodes error -result {no figure rin_wide_ohm}

# command line

test corners-cli-option {an unknown option is an error} -body {
    lassign [hohga_cli {corners target=5n limits=x}] code out err
    list $code $err
} -result {1 {hohga: unknown option 'limits=x' (expected netlist=, target=, out= or run=)}}

test corners-cli-no-core {a netlist without hohga_core stops the command} -body {
    lassign [hohga_cli [list corners netlist=[case corners_no_core.spice] run=[file join $root build tests corners_cli] \
        out=[file join $root build tests corners_cli.rst]]] code out err
    list $code [string match "*has no subckt hohga_core" $err]
} -result {1 1}

# cross-check on the real core: the search's L at 500 MHz against the ac bench of sign-off, run
# here from its own text on the search copy with the di the search found

test corners-tt-ac-bench {at tt the ac bench gives the search's L at 500 MHz within 0.5%} -body {
    set folder [file join $root build tests corners_tt]
    file delete -force $folder
    file mkdir $folder
    set copy [hohga::search_copy [file join $root build netlist hohga_core.spice] [file join $folder copy.spice]]
    set tt [lindex [dict get [hohga::corner_limits [file join $root signoff hohga.limits.toml]] corners] 0]
    set found [hohga::corner_point $copy $tt 5.0 [file join $folder search] 12]

    set bench [file join $folder bench]
    set kit [hohga::spiceinit $bench]
    set deck [list "* ac bench on the search copy at tt"]
    foreach {file section} {cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        lappend deck ".lib [file join $kit models $file] $section"
    }
    lappend deck ".include $copy" ".param di=[dict get $found di]" ".temp 27"
    set stream [open [file join $root benches ac.sp]]
    foreach line [lrange [split [read $stream] \n] 1 end] {
        lappend deck [string map [list ".include nodeset.inc" ".include [file join $root benches nodeset.inc]"] $line]
    }
    close $stream
    set log [hohga::ngspice $bench [join $deck \n]]
    if {![regexp -line {^l_500m_nh\s*=\s*(\S+)} $log -> l]} {
        error "the ac bench printed no l_500m_nh"
    }
    list [dict get $found found] [dict get $tt name] [near $l [dict get $found search_l] 0.005] \
        [near [dict get $found search_l] 5.0 1e-3]
} -result {1 tt 1 1}

cleanupTests
