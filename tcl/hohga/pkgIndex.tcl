package ifneeded hohga 0.1 [list apply {{dir} {
    foreach file {hohga.tcl thesis.tcl zin.tcl oppoint.tcl netres.tcl design.tcl corners.tcl predict.tcl trim.tcl datasheet.tcl dac.tcl vce.tcl} {
        source [file join $dir $file]
    }
    package provide hohga 0.1
}} $dir]
