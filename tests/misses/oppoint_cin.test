# Listed miss: the input capacitance that hohga::oppoint reads from the operating point,
# (cbe + cbex)/D + cbeo + cbc + cbcx + cbep + cbco, is 6.60 fF for one npn13G2 at VBE 0.86 V,
# where Im(y11)/omega of the AC run is 7.78 fF at 500 MHz, 15% more. The cause is not found; the
# VBIC charge terms that couple the two junctions are not printed by the operating point and are
# one candidate. hohga::zin therefore takes Cpi from the operating point about 15% low.
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file dirname [info script]]] lib.tcl]

test miss-oppoint-cin {Cpi_eff + Cmu within 5% of Im(y11)/omega at 500 MHz} -body {
    set single [file join $root tests cases oppoint_single.sp]
    set op [dict get [hohga::oppoint $single xq1 -run [file join $root build tests miss_cin]] xq1]
    set folder [file join $root build tests miss_cin_ac]
    file delete -force $folder
    set kit [hohga::spiceinit $folder]
    set deck [list "* Im(y11) of one npn13G2" \
        ".lib [file join $kit models cornerHBT.lib] hbt_typ" ".include $single" \
        ".control" "ac lin 1 5e8 5e8" "let y11i = imag(-i(vb))" "print y11i" ".endc" ".end"]
    set log [hohga::ngspice $folder [join $deck \n]]
    if {![regexp -line {^y11i\s*=\s*(\S+)} $log -> y11i]} {
        error "the AC run printed no y11i"
    }
    set cin [expr {$y11i/(2*acos(-1)*5e8)}]
    near [expr {[dict get $op cpi_eff] + [dict get $op cmu]}] $cin 0.05
} -result 1

cleanupTests
