# Shared by the tests: run one of the sign-off decks with a stand-in for the cell
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hohga

# Values printed as "name = number" by the deck benches/BENCH.sp run on tests/cases/CASE.sp.
# Any ngspice error, or a deck that prints nothing, is an error here.
proc run_bench {bench case} {
    set folder [file join $::root build tests ${bench}_$case]
    file delete -force $folder
    file mkdir $folder
    hohga::spiceinit $folder
    set stream [open [file join $::root benches $bench.sp]]
    set lines {}
    set stand_in [open [file join $::root tests cases $case.sp]]
    set text [read $stand_in]
    close $stand_in
    foreach line [lrange [split [read $stream] \n] 1 end] {
        if {$line eq ".include nodeset.inc"} {
            set line [join [hohga::nodesets 3.3] \n]
        } elseif {$line eq ".include hbt_vce.inc"} {
            set line [join [hohga::vce_control $text] \n]
        } elseif {[regexp {^\.include\s+(\S+)$} $line -> file] && [file exists [file join $::root benches $file]]} {
            set line ".include [file join $::root benches $file]"
        }
        lappend lines $line
    }
    close $stream
    set deck [open [file join $folder deck.sp] w]
    puts $deck "* $bench on $case"
    puts $deck ".include [file join $::root tests cases $case.sp]"
    puts $deck [join $lines \n]
    close $deck
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    catch {exec ngspice -b [file join $folder deck.sp] 2>@1} log
    cd $here
    set stream [open [file join $folder run.log] w]
    puts $stream $log
    close $stream
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|no such vector|failed!?\s*$|simulation.*aborted} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    if {[dict size $values] == 0} { error "the deck printed no figure" }
    return $values
}

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative*abs($expected)}
}

# complex impedance helpers for the hand calculations
proc c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]
}
proc c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br+$bi*$bi}]
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}

# "name value" lines of a fixture or a case file as a dict; '#' starts a comment, '=' is optional
proc fixture {path} {
    set stream [open [file join $::root $path]]
    set values [dict create]
    foreach line [split [read $stream] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {[regexp {^(\w+)\s*=?\s*(\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $stream
    return $values
}

# A number as the thesis program prints it, to the given count of digits after the point
proc printed {value digits} {
    format %.${digits}e $value
}

# bin/hohga with the given words (and standard input); returns {exit-code stdout stderr}
proc hohga_cli {words {input ""}} {
    set out [file join $::root build tests cli.out]
    set err [file join $::root build tests cli.err]
    file mkdir [file dirname $out]
    set command [list tclsh [file join $::root bin hohga] {*}$words >$out 2>$err]
    if {$input ne ""} {
        lappend command << $input
    }
    set code [catch {exec {*}$command}]
    set result [list $code]
    foreach path [list $out $err] {
        set stream [open $path]
        lappend result [string trim [read $stream]]
        close $stream
    }
    return $result
}

# "name = value" lines of the tool's output as a dict
proc figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}
