#!/usr/bin/env tclsh
# Bench for hohga_bias (the netlist of xschem/hohga_bias.sch), the IC1 reference: its NG line into
# an M_e1 of the core's size (31 fingers) whose drain is held at 0.82 V, its PG line into an M_feed
# (34 fingers) and C1 held at 1.8 V, a 20 uA IBIAS sink. It prints the output current over temperature at tt against T^2.30, over
# supply and over the resistor corners at 27 C, the supply current, the start-up from two VDD
# ramps and the spread over 30 mismatch samples at tt, 27 C. With "split" it also runs the
# mismatch samples with the mismatch of one group of devices at a time.
#
#   tclsh benches/bias_cell.tcl ?split?
#
# Exits with 1 when the law, the resistor-corner spread or the start-up misses its limit.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

set split [expr {[lindex $argv 0] eq "split"}]
set netlist [file join $root build netlist hohga_bias.spice]
set build [file join $root build bias_cell]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

set exponent 2.30
set law_limit 5.0
set corner_limit 3.0
set startup_limit 5.0
set samples 30

set stream [open $netlist]
set cell [read $stream]
close $stream

# Operating-point guesses near the live state; without them gmin and source stepping can fail
# at -40 C. The start-up decks run without them.
proc nodesets {temp vdd} {
    set vbe [expr {0.745 - 1.124e-3*($temp - 27)}]
    set thermal [expr {8.617e-5*($temp + 273.15)}]
    set base [expr {$vbe - 0.035}]
    set guesses [list ibias [expr {$vdd - 1.4}] \
        xcell.ptat_gate [expr {$vdd - 1.4}] xcell.ptat_cascode [expr {$base + 0.9}] xcell.ptat_base $base \
        xcell.ptat_collector $base xcell.ptat_emitter [expr {2.1*$thermal}] \
        xcell.vbe_top [expr {$vbe + 0.95}] xcell.vbe_collector $base xcell.vbe_base $vbe \
        xcell.difference [expr {$vdd - 1.5}] xcell.sink_ptat 0.92 xcell.sink_difference 1.02 \
        xcell.rail [expr {2*$vbe - 0.05}] xcell.rail_middle [expr {$vbe - 0.03}] \
        xcell.loop_top [expr {2*$vbe - 0.1}] xcell.loop_collector $base xcell.loop_ptat [expr {$vbe - 0.03}] \
        xcell.loop_difference [expr {$vbe - 0.05}] xcell.loop_out_collector $base pg [expr {$vdd - 1.12}] \
        ng 0.96 xcell.start 0 xcell.rep_top [expr {2*$vbe + 0.33}] xcell.rep_gate [expr {2*$vbe - 0.6}] \
        xcell.rep_diode [expr {2*$vbe + 0.03}] xcell.rep_mid [expr {$vbe + 0.01}] xcell.shunt_gate 0.83]
    lmap {node value} $guesses { format ".nodeset v(%s)=%.4f" $node $value }
}

# mismatch off in every device whose instance name does not match pattern
proc keep_mismatch {text pattern} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)\s.*\y(npn13G2|sg13_hv_pmos|sg13_hv_nmos|rppd)\y} $line -> name] && ![regexp $pattern $name]} {
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    join $lines \n
}

proc deck_head {title hbt mos res cap text} {
    global kit
    list "* $title" ".lib [file join $kit cornerHBT.lib] $hbt" ".lib [file join $kit cornerMOShv.lib] $mos" \
        ".lib [file join $kit cornerRES.lib] $res" ".lib [file join $kit cornerCAP.lib] $cap" $text
}

proc bench_lines {vdd} {
    list "vdd vdd 0 $vdd" "ibias ibias 0 20u" "vout out 0 0.82" "xcell vdd 0 ibias pg ng c1 hohga_bias" \
        "xe1 out ng 0 0 sg13_hv_nmos w=124u l=2u ng=31 m=1" "xfeed c1 pg vdd vdd sg13_hv_pmos w=272u l=2u ng=34 m=1" \
        "vc1 c1 0 1.8"
}

# One operating point; the figures come back as a dict
proc operating_point {name temp vdd args} {
    global build cell
    set options [dict create -res res_typ -mismatch 0 -seed 0 -text $cell]
    foreach {key value} $args {
        dict set options $key $value
    }
    set folder [file join $build $name]
    file delete -force $folder
    hohga::spiceinit $folder
    set here [file normalize $folder]
    if {[dict get $options -mismatch]} {
        set deck [deck_head "$name, mismatch seed [dict get $options -seed]" hbt_typ_mismatch mos_tt_mismatch \
            res_typ_mismatch cap_typ_mismatch [dict get $options -text]]
        lappend deck ".option seed=[dict get $options -seed]"
    } else {
        set deck [deck_head $name hbt_typ mos_tt [dict get $options -res] cap_typ [dict get $options -text]]
    }
    lappend deck {*}[bench_lines $vdd] {*}[nodesets $temp $vdd] ".temp $temp" \
        ".control" "op" "let iout = -i(vout)" "let isupply = -i(vdd)" "let vpin = v(vdd) - v(ibias)" \
        "print iout isupply vpin > [file join $here op.txt]" ".endc" ".end"
    hohga::ngspice $folder [join $deck \n]
    set values [hohga::run_figures $folder op.txt]
    foreach key {iout isupply vpin} {
        if {![dict exists $values $key]} {
            error "the run in $folder printed no $key"
        }
    }
    return $values
}

# OUT current at the end of a VDD ramp from 0, from the all-off state, with its least and
# greatest over the last tenth of the run, which catch a cell left ringing; the step is held
# short, since long steps can hide a ringing loop
proc ramp {name rise stop step} {
    global build cell
    set folder [file join $build $name]
    file delete -force $folder
    hohga::spiceinit $folder
    set here [file normalize $folder]
    set from [expr {0.9*[hohga::number $stop]}]
    set deck [deck_head "$name, VDD from 0 to 3.3 V in $rise s" hbt_typ mos_tt res_typ cap_typ $cell]
    lappend deck "vdd vdd 0 pwl(0 0 $rise 3.3)" {*}[lrange [bench_lines 3.3] 1 end] ".temp 27" \
        ".control" "save i(vout)" "tran $step $stop 0 $step" "meas tran end find i(vout) at=$stop" \
        "meas tran least min i(vout) from=$from to=$stop" "meas tran greatest max i(vout) from=$from to=$stop" \
        "let iout = -end" "let iout_high = -least" "let iout_low = -greatest" \
        "print iout iout_low iout_high > [file join $here tran.txt]" ".endc" ".end"
    hohga::ngspice $folder [join $deck \n]
    set values [hohga::run_figures $folder tran.txt]
    foreach key {iout iout_low iout_high} {
        if {![dict exists $values $key]} {
            error "the run in $folder printed no $key"
        }
    }
    return $values
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values]/$count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    set sigma [expr {sqrt($sum/($count - 1))}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set worst [expr {max($high - $mean, $mean - $low)}]
    dict create mean $mean sigma $sigma low $low high $high worst $worst
}

proc mismatch_samples {name text} {
    global samples
    set values {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend values [dict get [operating_point ${name}_$seed 27 3.3 -mismatch 1 -seed $seed -text $text] iout]
    }
    statistics $values
}

proc microamps {value} { format %.2f [expr {$value*1e6}] }

set failed {}

# temperature at tt
set temps {-40 -10 27 55 85}
set points {}
foreach temp $temps {
    set values [operating_point tt_${temp}C $temp 3.3]
    lappend points $temp $values
}

# best-scaled error against T^exponent: the scale splits the error evenly above and below
set ratios [lmap {temp values} $points {
    expr {[dict get $values iout]/pow(($temp + 273.15)/300.15, $exponent)}
}]
set high [tcl::mathfunc::max {*}$ratios]
set low [tcl::mathfunc::min {*}$ratios]
set scale [expr {($high + $low)/2}]
set law_error [expr {100*($high - $low)/($high + $low)}]
set fitted [hohga::temperature_exponent [lmap {temp values} $points { list $temp [dict get $values iout] }]]

puts "hohga_bias: NG into a 31-finger M_e1 at 0.82 V, IBIAS 20 uA, tt, VDD 3.3 V"
puts [format "%6s  %9s  %12s  %9s  %12s  %9s" "T (C)" "I_out uA" "fit T^$exponent" "error" "I_VDD uA" "VDD-IBIAS"]
foreach {temp values} $points ratio $ratios {
    set fit [expr {$scale*pow(($temp + 273.15)/300.15, $exponent)}]
    puts [format "%6s  %9s  %12s  %+8.2f%%  %12s  %8.3f V" $temp [microamps [dict get $values iout]] [microamps $fit] \
        [expr {100*($ratio/$scale - 1)}] [microamps [dict get $values isupply]] [dict get $values vpin]]
}
puts [format "worst error against the best-scaled T^%.2f from -40 to 85 C: %.2f%% (limit %.1f%%); fitted exponent %.3f" \
    $exponent $law_error $law_limit $fitted]
if {$law_error > $law_limit} {
    lappend failed law
}
set typical [dict get [dict get $points 27] iout]

# supply and resistor corners at 27 C
puts ""
foreach {name vdd res} {vdd_3.0 3.0 res_typ vdd_3.6 3.6 res_typ res_wcs 3.3 res_wcs res_bcs 3.3 res_bcs} {
    set values [operating_point ${name}_27C 27 $vdd -res $res]
    set corner($name) [dict get $values iout]
    puts [format "27 C, %-4s V, %-7s  I_out %s uA (%+.2f%% of tt at 3.3 V)  I_VDD %s uA" $vdd $res \
        [microamps $corner($name)] [expr {100*($corner($name)/$typical - 1)}] [microamps [dict get $values isupply]]]
}
set corner_spread [expr {100*abs($corner(res_wcs) - $corner(res_bcs))/$typical}]
puts [format "res_wcs against res_bcs: %.2f%% (limit %.1f%%)" $corner_spread $corner_limit]
if {$corner_spread > $corner_limit} {
    lappend failed resistor
}

# start-up
puts ""
foreach {name rise stop step} {ramp_1us 1u 100u 10n ramp_10ms 10m 12m 2u} {
    set values [ramp $name $rise $stop $step]
    set error 0.0
    foreach key {iout iout_low iout_high} {
        set error [expr {max($error, 100*abs([dict get $values $key]/$typical - 1))}]
    }
    puts [format "VDD from 0 in %-4s: I_out %s uA at %s, %s to %s uA over its last tenth; %.2f%% from DC at most (limit %.1f%%)" \
        $rise [microamps [dict get $values iout]] $stop [microamps [dict get $values iout_low]] \
        [microamps [dict get $values iout_high]] $error $startup_limit]
    if {$error > $startup_limit && "start-up" ni $failed} {
        lappend failed start-up
    }
}

# mismatch; .option seed sets the draws, as the parameters are drawn when the deck is read,
# before a rndseed set in .control could act
puts ""
set spread [mismatch_samples mismatch $cell]
puts [format "mismatch, %d samples at tt, 27 C: mean %s uA, sigma %s uA (%.2f%%), %s to %s uA, worst %.2f%% from the mean" \
    $samples [microamps [dict get $spread mean]] [microamps [dict get $spread sigma]] \
    [expr {100*[dict get $spread sigma]/[dict get $spread mean]}] [microamps [dict get $spread low]] \
    [microamps [dict get $spread high]] [expr {100*[dict get $spread worst]/[dict get $spread mean]}]]
if {$split} {
    foreach {group pattern} {
        "delta-VBE unit npn (8)" {^xqptat_unit}
        "delta-VBE eight npn (64)" {^xqptat_eight_}
        "divider npn at IBIAS (32)" {^xqloop_bias_}
        "divider npn at I_P (32)" {^xqloop_ptat_}
        "divider npn at I_N (32)" {^xqloop_difference_}
        "divider npn at I_out/31 (32)" {^xqloop_out_}
        "VBE npn" {^xqvbe$}
        "rail npn" {^xqrail_}
        "MOS" {^x[mn]}
        "rppd" {^xr}
    } {
        set name mismatch_[string map {( {} ) {} / {} " " _} $group]
        set part [mismatch_samples $name [keep_mismatch $cell $pattern]]
        puts [format "  only %-28s sigma %.2f%%, worst %.2f%%" $group \
            [expr {100*[dict get $part sigma]/[dict get $part mean]}] [expr {100*[dict get $part worst]/[dict get $part mean]}]]
    }
}

if {[llength $failed]} {
    puts "\nmissed: [join $failed {, }]"
    exit 1
}
puts "\nlaw, resistor corners and start-up hold"
