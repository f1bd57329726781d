# hohga::oppoint: the effective hybrid-pi values of an npn13G2 against the y-parameters of the same
# biased device in an ngspice AC run, and re at a corner against the kit's law worked by hand
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

set single [file join $root tests cases oppoint_single.sp]

# y11 and y21 of the single device at f, collector held by vc, base driven by vb
proc yparams {f args} {
    set options [dict merge {-hbt typ -temp 27} $args]
    set folder [file join $::root build tests oppoint_ac]
    file delete -force $folder
    set kit [hohga::spiceinit $folder]
    set models [file join $kit models]
    set deck [list "* y-parameters of one npn13G2" \
        ".lib [file join $models cornerHBT.lib] hbt_[dict get $options -hbt]" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".include $::single" ".temp [dict get $options -temp]" \
        ".control" "ac lin 1 $f $f" \
        "let y11r = real(-i(vb))" "let y11i = imag(-i(vb))" "let y21r = real(-i(vc))" \
        "print y11r" "print y11i" "print y21r" ".endc" ".end"]
    set log [hohga::ngspice $folder [join $deck \n]]
    set y [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(y\d\d[ri])\s*=\s*(\S+)} [string trim $line] -> name value]} {
            dict set y $name $value
        }
    }
    if {[dict size $y] != 3} {
        error "the AC run printed [dict size $y] of 3 y-parameters"
    }
    return $y
}

test oppoint-gm {effective gm within 5% of Re(y21) at 500 MHz} -body {
    set op [dict get [hohga::oppoint $single xq1 -run [file join $root build tests oppoint]] xq1]
    set y [yparams 5e8]
    near [dict get $op gm_eff] [dict get $y y21r] 0.05
} -result 1

test oppoint-rpi {effective Rpi within 5% of 1/Re(y11) at 500 MHz} -body {
    set op [dict get [hohga::oppoint $single xq1 -run [file join $root build tests oppoint]] xq1]
    set y [yparams 5e8]
    near [dict get $op rpi_eff] [expr {1.0/[dict get $y y11r]}] 0.05
} -result 1

test oppoint-degeneration {re folds in: gm_eff is the intrinsic gm over 1 + re (gm + gpi), and smaller} -body {
    set op [dict get [hohga::oppoint $single xq1 -run [file join $root build tests oppoint]] xq1]
    dict with op {}
    list [near $gm_eff [expr {$gm/(1 + $re_t*($gm + $gpi))}] 1e-9] [expr {$gm_eff < 0.9*$gm}]
} -result {1 1}

# The kit's re for Nx = 1 is 7.13 ohm x 4/Nx x the corner factor (1.27 at wcs), with the
# temperature exponent xre = -0.42 about tnom = 27 C. At 85 C:
# 7.13 x 4 x 1.27 x (358.15/300.15)^-0.42 = 36.220 x 0.92850 = 33.630 ohm
test oppoint-re-wcs-hot {re at wcs and 85 C against the kit's law by hand} -body {
    set op [dict get [hohga::oppoint $single xq1 -hbt wcs -temp 85 -run [file join $root build tests oppoint]] xq1]
    near [dict get $op re_t] 33.630 0.002
} -result 1

test oppoint-wrapped {an instance inside a subcircuit, and node voltages} -body {
    set op [hohga::oppoint [file join $root tests cases oppoint_wrapped.sp] xw.xq1 -nodes {b c} \
        -run [file join $root build tests oppoint]]
    set alone [dict get [hohga::oppoint $single xq1 -run [file join $root build tests oppoint]] xq1]
    list [near [dict get $op xw.xq1 gm_eff] [dict get $alone gm_eff] 1e-6] [dict get $op xw.xq1 re] \
        [near [dict get $op nodes b] 0.86 1e-6] [near [dict get $op nodes c] 1.0 1e-6]
} -result {1 28.52 1 1}

test oppoint-missing-instance {an instance that is not in the netlist is an error} -body {
    hohga::oppoint $single xq9 -run [file join $root build tests oppoint]
} -returnCodes error -match glob -result {ngspice failed*}

test oppoint-garbled-netlist {a netlist that ngspice cannot read is an error} -body {
    hohga::oppoint [file join $root tests cases oppoint_garbled.sp] xq1 -run [file join $root build tests oppoint]
} -returnCodes error -match glob -result {ngspice failed*}

test oppoint-no-netlist {a netlist that does not exist is an error} -body {
    hohga::oppoint [file join $root tests cases no_such.sp] xq1
} -returnCodes error -match glob -result {cannot read the netlist*}

test oppoint-bad-corner {a corner that is no name is an error} -body {
    hohga::oppoint $single xq1 -hbt "typ x" -run [file join $root build tests oppoint]
} -returnCodes error -result {not a corner: 'typ x'}

test oppoint-bad-temperature {a temperature that is no number is an error} -body {
    hohga::oppoint $single xq1 -temp hot
} -returnCodes error -result {the temperature is not a number: 'hot'}

cleanupTests
