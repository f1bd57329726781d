# Hybrid-pi values of npn13G2 instances from an ngspice operating point. The values that ngspice
# gives for the VBIC model are intrinsic; re sits outside them and degenerates the device by
# D = 1 + re (gm + gpi), so the effective values are gm/D, D/gpi and cbe/D. re, its temperature
# exponent xre and the outer base resistance rbx come from the instance's own model (showmod), so
# the corner factor of the kit's HBT library is in them.

namespace eval hohga {
    variable kit_sections {hbt cornerHBT.lib hbt_ mos cornerMOShv.lib mos_ res cornerRES.lib res_ cap cornerCAP.lib cap_}
}

# A run folder's .spiceinit: one thread and the kit's OSDI models
proc hohga::spiceinit {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} {
        error "no ihp-sg13g2 ngspice set-up under $::env(PDK_ROOT)"
    }
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    foreach osdi [lsort [glob -nocomplain -directory [file join $kit osdi] *.osdi]] {
        puts $init "osdi '$osdi'"
    }
    puts $init "setcs sourcepath = ( \$sourcepath [file join $kit models] )"
    close $init
    return $kit
}

# ngspice -b on a deck in its own folder; the log, or an error with its tail
proc hohga::ngspice {folder deck} {
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set path [file join $folder run.sp]
    set stream [open $path w]
    puts $stream $deck
    close $stream
    # stderr goes to a file of its own, since its warnings can land inside a line of stdout
    set errors [file join $folder run.err]
    set failed [catch {exec ngspice -b $path 2> $errors} log]
    set stream [open [file join $folder run.log] w]
    puts $stream $log
    close $stream
    set stream [open $errors]
    set warnings [read $stream]
    close $stream
    foreach line [split "$log\n$warnings" \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|no such vector|simulation.*aborted|doAnalyses:|singular matrix} $line]} {
            set failed 1
        }
    }
    if {$failed} {
        error "ngspice failed in $folder: [string trim [string range "$log\n$warnings" end-600 end]]"
    }
    return $log
}

# options: -hbt typ|bcs|wcs -mos tt|ss|ff|sf|fs -res typ|bcs|wcs -cap typ|bcs|wcs -temp C
#          -lines {deck lines after the netlist} -run folder -nodes {node ...}
# The voltages of -nodes come back under the key "nodes".
proc hohga::oppoint {netlist names args} {
    variable kit_sections
    set options [dict create -hbt typ -mos tt -res typ -cap typ -temp 27 -lines {} -run build/oppoint -nodes {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    if {![file readable $netlist]} {
        error "cannot read the netlist $netlist"
    }
    if {![llength $names]} {
        error "no npn13G2 instance named"
    }
    set temp [dict get $options -temp]
    if {![string is double -strict $temp]} {
        error "the temperature is not a number: '$temp'"
    }
    set folder [dict get $options -run]
    set kit [hohga::spiceinit $folder]

    set deck [list "* hohga oppoint of [file tail $netlist]"]
    foreach {option file prefix} $kit_sections {
        set corner [dict get $options -$option]
        if {![regexp {^[a-z]+$} $corner]} {
            error "not a corner: '$corner'"
        }
        lappend deck ".lib [file join $kit models $file] $prefix$corner"
    }
    lappend deck ".include [file normalize $netlist]" ".temp $temp"
    lappend deck {*}[dict get $options -lines]
    lappend deck ".control" "op"
    set parts {ic gm gpi cbe cbex cbc cbcx cbep cbcp gx}
    foreach name $names {
        if {![regexp {^[A-Za-z][\w.]*$} $name]} {
            error "not an instance path: '$name'"
        }
        set device "q.[string tolower $name].qnpn13g2"
        lappend deck "echo \"hohga model $name\"" "showmod $device : re xre rbx xrb tnom cbeo cbco"
        foreach part $parts {
            lappend deck "print @$device\[$part\]"
        }
    }
    foreach node [dict get $options -nodes] {
        if {![regexp {^[A-Za-z0-9_][\w.]*$} $node]} {
            error "not a node: '$node'"
        }
        lappend deck "echo \"hohga node $node = \$&v($node)\""
    }
    lappend deck ".endc" ".end"
    set log [hohga::ngspice $folder [join $deck \n]]

    set values [dict create]
    set voltages [dict create]
    set current ""
    foreach line [split $log \n] {
        if {[regexp {^hohga model (\S+)$} [string trim $line] -> name]} {
            set current $name
        } elseif {$current ne "" && [regexp {^\s+(re|xre|rbx|xrb|tnom|cbeo|cbco)\s+(\S+)\s*$} $line -> key value]} {
            dict set values $current $key $value
        } elseif {[regexp {^hohga node (\S+) = (\S+)$} [string trim $line] -> node value]} {
            dict set voltages $node $value
        } elseif {[regexp {^@q\.(\S+)\.qnpn13g2\[(\w+)\]\s*=\s*(\S+)} $line -> path part value]} {
            foreach name $names {
                if {[string equal -nocase $name $path]} {
                    dict set values $name $part $value
                }
            }
        }
    }
    set result [dict create]
    foreach name $names {
        foreach key [concat $parts {re xre rbx xrb tnom cbeo cbco}] {
            if {![dict exists $values $name $key] || ![string is double -strict [dict get $values $name $key]]} {
                error "the operating point gave no $key for $name"
            }
        }
        set v [dict get $values $name]
        dict with v {
            set ratio [expr {($temp + 273.15)/($tnom + 273.15)}]
            set re_t [expr {$re*pow($ratio, $xre)}]
            set degen [expr {1.0 + $re_t*($gm + $gpi)}]
            dict set v re_t $re_t
            dict set v rb [expr {$rbx*pow($ratio, $xrb) + 1.0/$gx}]
            dict set v degen $degen
            dict set v gm_eff [expr {$gm/$degen}]
            dict set v rpi_eff [expr {$degen/$gpi}]
            dict set v cpi_eff [expr {($cbe + $cbex)/$degen + $cbeo}]
            dict set v cmu [expr {$cbc + $cbcx + $cbep + $cbco}]
        }
        dict set result $name $v
    }
    if {[llength [dict get $options -nodes]]} {
        foreach node [dict get $options -nodes] {
            if {![dict exists $voltages $node] || ![string is double -strict [dict get $voltages $node]]} {
                error "the operating point gave no voltage at $node"
            }
        }
        dict set result nodes $voltages
    }
    return $result
}
