# Corner table of hohga_core: the IC1 that gives the target L at each corner and crossing

namespace eval hohga {
    variable corner_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corner_frequency 5e8
    variable corner_starts {}
}

# TOML subset of the limits file

# Keys, values and [[table]] lines
proc hohga::limits_toml {path} {
    if {[catch {open $path} stream]} {
        error "cannot read the limits file $path"
    }
    set text [read $stream]
    close $stream
    set result [dict create]
    set table ""
    set current [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_][\w-]*)\s*\]\]$} $line -> name]} {
            if {$table ne ""} {
                dict lappend result $table $current
            }
            set table $name
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$path line $number is not a key = value or \[\[table\]\] line: '$line'"
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
            set value [string map {\\\" \" \\\\ \\} $value]
        } elseif {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} {
        } elseif {[regexp {^([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\s*(#.*)?$} $text -> value]} {
            set value [expr {double($value)}]
        } else {
            error "$path line $number has a value that is not a string, number or boolean: '$line'"
        }
        if {$table eq ""} {
            set holder result
        } else {
            set holder current
        }
        if {[dict exists [set $holder] $key]} {
            error "$path line $number sets $key twice"
        }
        dict set $holder $key $value
    }
    if {$table ne ""} {
        dict lappend result $table $current
    }
    return $result
}

# Corner section in the kit
proc hohga::kit_corner {kind name} {
    variable kit_sections
    variable kit_section_cache
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach {option file prefix} $kit_sections {
        if {$option ne $kind} {
            continue
        }
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $file]
        if {![info exists kit_section_cache($path)]} {
            if {[catch {open $path} stream]} {
                error "cannot read the kit library $path"
            }
            set kit_section_cache($path) [string tolower [read $stream]]
            close $stream
        }
        if {![regexp {^[a-z]+$} $name]} {
            return 0
        }
        return [regexp -line "^\\.lib\\s+$prefix$name\\s*\$" $kit_section_cache($path)]
    }
    error "no kit library for $kind"
}

# Corners and limit rows
proc hohga::corner_limits {path} {
    set toml [hohga::limits_toml $path]
    if {![dict exists $toml corner] || ![llength [dict get $toml corner]]} {
        error "$path has no \[\[corner\]\] table"
    }
    set corners {}
    set names {}
    foreach table [dict get $toml corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                error "a corner in $path has no $key"
            }
        }
        set name [dict get $table name]
        if {![regexp {^\w+$} $name]} {
            error "corner name '$name' in $path is not a single word"
        }
        if {$name in $names} {
            error "corner $name appears twice in $path"
        }
        lappend names $name
        set corner [dict create name $name process [dict get $table process]]
        foreach kind {hbt res cap} {
            dict set corner $kind [expr {[dict exists $table $kind] ? [dict get $table $kind] : "typ"}]
        }
        foreach key {vdd temp} {
            set value [dict get $table $key]
            if {![string is double -strict $value]} {
                error "corner $name in $path has $key '$value', not a number"
            }
            dict set corner $key $value
        }
        foreach {kind key} {mos process hbt hbt res res cap cap} {
            if {![hohga::kit_corner $kind [dict get $corner $key]]} {
                error "corner $name in $path names $key '[dict get $corner $key]', which is not a corner of the kit's $kind library"
            }
        }
        lappend corners $corner
    }

    set limits [dict create]
    set specs [expr {[dict exists $toml spec] ? [dict get $toml spec] : {}}]
    foreach {row bound} {l_min min l_max max rin_min min rin_wide min} {
        set found 0
        foreach spec $specs {
            if {[dict exists $spec name] && [dict get $spec name] eq $row} {
                if {![dict exists $spec $bound] || ![string is double -strict [dict get $spec $bound]]} {
                    error "row $row in $path has no $bound"
                }
                dict set limits $row [dict get $spec $bound]
                incr found
            }
        }
        if {$found != 1} {
            error "$path has $found rows named $row, not one"
        }
    }
    dict create corners $corners limits $limits
}

# Points of the table

# Corners, tt extremes and crossings
proc hohga::corner_points {corners} {
    set temps [lsort -real -unique [lmap corner $corners {dict get $corner temp}]]
    set vdds [lsort -real -unique [lmap corner $corners {dict get $corner vdd}]]
    set cold [lindex $temps 0]
    set hot [lindex $temps end]
    set points $corners

    set typical [hohga::typical_corner $corners]
    if {$typical eq ""} {
        error "no corner with process tt and typical HBT, R and C"
    }
    foreach {label temp} [list cold $cold hot $hot] {
        if {$temp != [dict get $typical temp]} {
            lappend points [dict merge $typical [dict create name tt_$label temp $temp]]
        }
    }

    foreach {label process hbt passive} {hbt_slow ss wcs bcs hbt_fast ff bcs wcs} {
        foreach {heat temp} [list cold $cold hot $hot] {
            foreach vdd [list [lindex $vdds 0] [lindex $vdds end]] {
                set volts [string map {. v} [format %.1f $vdd]]
                lappend points [dict create name ${label}_${heat}_$volts process $process hbt $hbt \
                    res $passive cap $passive vdd $vdd temp $temp]
            }
        }
    }
    return $points
}

# First typical tt corner
proc hohga::typical_corner {corners} {
    foreach corner $corners {
        if {[dict get $corner process] eq "tt" && [dict get $corner hbt] eq "typ" \
                && [dict get $corner res] eq "typ" && [dict get $corner cap] eq "typ"} {
            return $corner
        }
    }
    return {}
}

# Typical corner at every temperature
proc hohga::tt_points {points} {
    set base [hohga::typical_corner $points]
    if {$base eq ""} {
        return {}
    }
    lmap point $points {
        if {[dict get $point process] ne [dict get $base process] || [dict get $point hbt] ne [dict get $base hbt]
            || [dict get $point res] ne [dict get $base res] || [dict get $point cap] ne [dict get $base cap]
            || [dict get $point vdd] != [dict get $base vdd]} continue
        set point
    }
}

# Search copy of the netlist

# I_feed puts the current that I_search draws out of B2 back into C1, so that the clamp keeps
# its own current while IC1 moves.
proc hohga::search_copy {netlist path} {
    if {[catch {open $netlist} stream]} {
        error "cannot read the netlist $netlist"
    }
    set lines [split [read $stream] \n]
    close $stream
    set start -1
    set end -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {$start < 0} {
            if {[regexp -nocase {^\s*\.subckt\s+hohga_core(\s|$)} $line]} {
                set start $i
            }
        } elseif {[regexp -nocase {^\s*\.subckt\s} $line]} {
            error "$netlist has a subckt inside hohga_core"
        } elseif {[regexp -nocase {^\s*\.ends(\s|$)} $line]} {
            set end $i
            break
        }
    }
    if {$start < 0} {
        error "$netlist has no subckt hohga_core"
    }
    if {$end < 0} {
        error "$netlist has no .ends for hohga_core"
    }

    set body [regsub -all {\n\s*\+} [join [lrange $lines $start $end] \n] " "]
    set q1 {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*xq1\s+(\S+)\s+(\S+)\s+(\S+)} $line -> collector base emitter]} {
            lappend q1 [string tolower $collector] [string tolower $emitter]
        }
    }
    if {$q1 ne {c1 b2}} {
        error "$netlist has no single XQ1 in hohga_core with collector C1 and emitter B2"
    }

    set stream [open $path w]
    puts $stream "* Generated by hohga::search_copy (bin/hohga corners) from [file normalize $netlist]."
    puts $stream "* For the search only: I_search and I_feed are ideal sources set by the parameter di."
    puts $stream [join [lrange $lines 0 $end-1] \n]
    puts $stream "I_search B2 VSS dc {di}"
    puts $stream "I_feed VDD C1 dc {di}"
    puts $stream [join [lrange $lines $end end] \n]
    close $stream
    return $path
}

# The bench's starting guesses give way to the operating point of the converged run nearest in
# temperature. From the bench's own, the extracted netlist at 85 C falls into some 30 s of gmin
# stepping per run through a singular matrix, which hohga::ngspice counts as a failure.
proc hohga::corner_bench {vdd temp} {
    variable corner_root
    variable corner_starts
    set start ""
    set distance Inf
    foreach {kept path} $corner_starts {
        if {abs($kept - $temp) <= $distance} {
            set distance [expr {abs($kept - $temp)}]
            set start $path
        }
    }
    set path [file join $corner_root benches ac.sp]
    if {[catch {open $path} stream]} {
        error "cannot read the ac bench $path"
    }
    set lines [lrange [split [read $stream] \n] 1 end]
    close $stream
    set control [lsearch -regexp $lines {^\.control}]
    set supply [lsearch -regexp $lines {^\.param\s+vdd\s*=}]
    if {$control < 0 || $supply < 0 || $supply > $control} {
        error "the ac bench $path has no .param vdd before its .control"
    }
    set circuit {}
    set started 0
    foreach line [lrange $lines 0 $control-1] {
        if {[regexp {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
        } elseif {[regexp {^\.include\s+(\S+)$} $line -> file]} {
            if {$start ne "" && [file tail $file] eq "nodeset.inc"} {
                set line ".include $start"
                set started 1
            } elseif {[file tail $file] eq "nodeset.inc"} {
                set line [join [hohga::nodesets $vdd] \n]
            } else {
                set line ".include [file join $corner_root benches $file]"
            }
        }
        lappend circuit $line
    }
    if {$start ne "" && !$started} {
        lappend circuit ".include $start"
    }
    list $circuit [lrange $lines $control end]
}

# Deck at one point and di
proc hohga::corner_deck {copy point di circuit control} {
    variable kit_sections
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set deck [list "* hohga corners: [dict get $point name], di = $di"]
    foreach {kind file prefix} $kit_sections {
        set key [expr {$kind eq "mos" ? "process" : $kind}]
        lappend deck ".lib [file join $kit $file] $prefix[dict get $point $key]"
    }
    lappend deck ".include [file normalize $copy]" ".param di=$di" ".temp [dict get $point temp]"
    join [concat $deck $circuit $control] \n
}

# Figures go to a file of their own, as ngspice's warnings on standard error can land in the
# middle of a line of the log.
proc hohga::run_figures {folder file} {
    set path [file join $folder $file]
    if {[catch {open $path} stream]} {
        error "the run in $folder wrote no $file"
    }
    set text [read $stream]
    close $stream
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(@?[\w.\[\]]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:[,\s]|$)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Operating point as starting guesses
proc hohga::corner_keep {folder temp} {
    variable corner_starts
    set nodes [file join $folder nodes.txt]
    if {[catch {open $nodes} stream]} {
        error "the run in $folder wrote no node voltages"
    }
    set lines [list "* Generated by hohga::corners (bin/hohga corners) from the operating point of the run in this folder"]
    foreach line [split [read $stream] \n] {
        if {[regexp {^([\w.]+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$} [string trim $line] -> node value]} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    close $stream
    if {[llength $lines] < 2} {
        error "the run in $folder wrote no node voltages"
    }
    set path [file join [file normalize $folder] nodeset.inc]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    lappend corner_starts $temp $path
}

# Search run at one di
proc hohga::corner_run {copy point di folder} {
    variable corner_frequency
    set circuit [lindex [hohga::corner_bench [dict get $point vdd] [dict get $point temp]] 0]
    set here [file normalize $folder]
    set control [list ".control" "op" "print all > [file join $here nodes.txt]" \
        "print @q.xdut.xq1.qnpn13g2\[ic\] @q.xdut.xq1.qnpn13g2\[ie\] @q.xdut.xq2.qnpn13g2\[ib\] > [file join $here op.txt]" \
        "ac lin 1 $corner_frequency $corner_frequency" "let lnh = imag(v(p))/(2*pi*real(frequency))*1e9" \
        "print lnh > [file join $here ac.txt]" ".endc" ".end"]
    hohga::spiceinit $folder
    file delete [file join $here nodes.txt] [file join $here op.txt] [file join $here ac.txt]
    hohga::ngspice $folder [hohga::corner_deck $copy $point [format %.6e $di] $circuit $control]
    set values [dict merge [hohga::run_figures $folder op.txt] [hohga::run_figures $folder ac.txt]]
    set result [dict create]
    foreach {key name} {l lnh ic1 @q.xdut.xq1.qnpn13g2[ic] ie1 @q.xdut.xq1.qnpn13g2[ie] ib2 @q.xdut.xq2.qnpn13g2[ib]} {
        if {![dict exists $values $name]} {
            error "the search run in $folder printed no $name"
        }
        dict set result $key [dict get $values $name]
    }
    hohga::corner_keep $folder [dict get $point temp]
    return $result
}

# Search

# Where a falling function meets target. The secant works on 1/value, which is nearly linear in
# the current, and bisects whenever it leaves the bracket. With -offset a, the first step takes
# value as proportional to 1/(a + x).
proc hohga::find_target {command target low high args} {
    set options [dict create -start {} -offset {} -tolerance 1e-3 -runs 12]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {start offset tolerance runs} {
        set $key [dict get $options -$key]
    }
    foreach {name value} [list target $target low $low high $high tolerance $tolerance] {
        if {![string is double -strict $value]} {
            error "the search's $name is not a number: '$value'"
        }
    }
    if {$target <= 0 || $tolerance <= 0 || $low >= $high} {
        error "the search needs a positive target and tolerance, and low below high"
    }
    if {![string is integer -strict $runs] || $runs < 2} {
        error "the search needs at least 2 runs, not '$runs'"
    }
    if {$start eq ""} {
        set start [expr {0.5*($low + $high)}]
    }
    set x [expr {min(max($start, $low), $high)}]
    set tried {}
    set valid {}
    set below {}
    set above {}
    set best {}
    set reason ""

    for {set run 1} {$run <= $runs} {incr run} {
        set y [{*}$command $x]
        if {![string is double -strict $y]} {
            error "the search function gave '$y' at $x"
        }
        lappend tried $x
        set miss [expr {$y > 0 ? abs($y - $target) : Inf}]
        if {$best eq "" || $miss < [lindex $best 2]} {
            set best [list $x $y $miss]
        }
        if {$miss <= $tolerance*$target} {
            return [dict create x $x value $y runs $run]
        }
        if {$y > 0} {
            lappend valid [list $x $y]
        }

        # A value at or below zero is the port past its self-resonance, which on a falling
        # curve lies at the low end of x, so it counts as above the target.
        if {$y <= 0 || $y > $target} {
            if {$below eq "" || $x > $below} {
                set below $x
            }
            if {$x >= $high} {
                set reason "the value stays above $target up to x = $high"
                break
            }
        } else {
            if {$above eq "" || $x < $above} {
                set above $x
            }
            if {$x <= $low} {
                set reason "the value stays below $target down to x = $low"
                break
            }
        }
        if {$run == $runs} {
            set reason "no value within [expr {$tolerance*100}]% of $target in $runs runs"
            break
        }

        set floor [expr {$below eq "" ? $low : $below}]
        set ceiling [expr {$above eq "" ? $high : $above}]
        set guess {}
        if {[llength $valid] >= 2} {
            lassign [lindex $valid end-1] x1 y1
            lassign [lindex $valid end] x2 y2
            set g1 [expr {1.0/$y1 - 1.0/$target}]
            set g2 [expr {1.0/$y2 - 1.0/$target}]
            if {$g1 != $g2 && $x1 != $x2} {
                set guess [expr {$x2 - $g2*($x2 - $x1)/($g2 - $g1)}]
            }
        } elseif {[llength $valid] == 1 && $offset ne ""} {
            lassign [lindex $valid 0] x1 y1
            set guess [expr {($offset + $x1)*$y1/$target - $offset}]
        }
        if {$guess eq ""} {
            set guess [expr {$below eq "" ? $floor : $ceiling}]
        }
        set x [expr {min(max($guess, $floor), $ceiling)}]
        if {[lsearch -exact -real $tried $x] >= 0} {
            set x [expr {0.5*($floor + $ceiling)}]
        }
        if {[lsearch -exact -real $tried $x] >= 0} {
            set reason "the bracket closed at x = $x without meeting $target"
            break
        }
    }
    lassign $best bestx besty
    return -code error -errorcode [list HOHGA SEARCH $bestx $besty [llength $tried]] \
        "$reason: the nearest value is $besty at x = $bestx"
}

# Figures

# Greatest, least and ratio
proc hohga::span {named} {
    if {[llength $named] < 4 || [llength $named] % 2} {
        error "a span needs two name and value pairs at least"
    }
    set max {}
    set min {}
    foreach {name value} $named {
        if {![string is double -strict $value] || $value <= 0} {
            error "the value of $name is not a number above zero: '$value'"
        }
        if {$max eq "" || $value > [lindex $max 1]} {
            set max [list $name $value]
        }
        if {$min eq "" || $value < [lindex $min 1]} {
            set min [list $name $value]
        }
    }
    dict create max [lindex $max 1] max_at [lindex $max 0] min [lindex $min 1] min_at [lindex $min 0] \
        ratio [expr {[lindex $max 1]/[lindex $min 1]}]
}

# Exponent of current on kelvin
proc hohga::temperature_exponent {pairs} {
    set xs {}
    set ys {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "not a temperature and a current: '$pair'"
        }
        lassign $pair temp current
        if {![string is double -strict $temp] || $temp <= -273.15} {
            error "not a temperature in C: '$temp'"
        }
        if {![string is double -strict $current] || $current <= 0} {
            error "not a current above zero: '$current'"
        }
        lappend xs [expr {log($temp + 273.15)}]
        lappend ys [expr {log($current)}]
    }
    if {[llength [lsort -real -unique $xs]] < 2} {
        error "the fit needs points at two temperatures at least"
    }
    set count [llength $xs]
    set xmean [expr {[tcl::mathop::+ {*}$xs]/$count}]
    set ymean [expr {[tcl::mathop::+ {*}$ys]/$count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xmean)*($y - $ymean)}]
        set sxx [expr {$sxx + ($x - $xmean)**2}]
    }
    expr {$sxy/$sxx}
}

# An L band on its limit passes, while a Re(Z) minimum on its limit misses, as rin_min and
# rin_wide stand for Re(Z) above zero.
proc hohga::corner_misses {figures limits} {
    foreach key {l_min_nh l_max_nh rin_min_ohm rin_wide_ohm} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "no figure $key"
        }
    }
    foreach key {l_min l_max rin_min rin_wide} {
        if {![dict exists $limits $key] || ![string is double -strict [dict get $limits $key]]} {
            error "no limit $key"
        }
    }
    set misses {}
    if {[dict get $figures l_min_nh] < [dict get $limits l_min]} {
        lappend misses l_min
    }
    if {[dict get $figures l_max_nh] > [dict get $limits l_max]} {
        lappend misses l_max
    }
    if {[dict get $figures rin_min_ohm] <= [dict get $limits rin_min]} {
        lappend misses rin_min
    }
    if {[dict get $figures rin_wide_ohm] <= [dict get $limits rin_wide]} {
        lappend misses rin_wide
    }
    return $misses
}

# One point

# Cached search runs
proc hohga::corner_search_l {copy point folder cache di} {
    variable corner_searches
    set key [format %.6e $di]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    incr corner_searches
    set run [hohga::corner_run $copy $point $di [file join $folder [format search_%02d $corner_searches]]]
    dict get $run l
}

# A search that cannot reach the target still measures the nearest di and says so.
proc hohga::corner_point {copy point target folder runs} {
    variable corner_searches
    variable corner_starts
    set corner_starts [concat {*}[lmap {temp path} $corner_starts {
        if {[string first [file normalize $folder]/ $path] == 0} continue
        list $temp $path
    }]]
    file delete -force $folder
    set drawn [hohga::corner_run $copy $point 0.0 [file join $folder drawn]]
    set ic1 [dict get $drawn ic1]
    set sink [expr {-[dict get $drawn ie1] - [dict get $drawn ib2]}]
    set low [expr {max(0.05e-3 - $ic1, -$sink)}]
    set high [expr {1.5e-3 - $ic1}]

    set corner_searches 0
    set cache [dict create [format %.6e 0.0] [dict get $drawn l]]
    set evaluate [list hohga::corner_search_l $copy $point $folder $cache]
    set result [dict create di_low $low di_high $high]
    if {[catch {hohga::find_target $evaluate $target $low $high -start 0.0 -offset $ic1 -runs $runs} search options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] ne {HOHGA SEARCH}} {
            return -options $options $search
        }
        dict set result found 0
        dict set result di [lindex $code 2]
        dict set result search_l [lindex $code 3]
        dict set result reason $search
    } else {
        dict set result found 1
        dict set result di [dict get $search x]
        dict set result search_l [dict get $search value]
    }
    dict set result runs [expr {$corner_searches + 1}]
    set di [format %.6e [dict get $result di]]

    lassign [hohga::corner_bench [dict get $point vdd] [dict get $point temp]] circuit control
    set ac [file join $folder ac]
    set keys {l_min_nh l_max_nh rin_min_ohm rin_wide_ohm l_500m_nh q_500m}
    set end [lsearch -regexp $control {^\.endc}]
    if {$end < 0} {
        error "the ac bench has no .endc"
    }
    set control [linsert $control $end "print $keys > [file join [file normalize $ac] figures.txt]"]
    hohga::spiceinit $ac
    file delete [file join $ac figures.txt]
    hohga::ngspice $ac [hohga::corner_deck $copy $point $di $circuit $control]
    set values [hohga::run_figures $ac figures.txt]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "the ac bench at [dict get $point name] printed no $key"
        }
        dict set result $key [dict get $values $key]
    }

    set op [hohga::oppoint $copy {xdut.xq1 xdut.xq2} -hbt [dict get $point hbt] -mos [dict get $point process] \
        -res [dict get $point res] -cap [dict get $point cap] -temp [dict get $point temp] \
        -lines [concat [list ".param di=$di"] $circuit] -run [file join $folder op]]
    dict set result ic1 [dict get $op xdut.xq1 ic]
    dict set result gm1 [dict get $op xdut.xq1 gm_eff]
    dict set result gm2 [dict get $op xdut.xq2 gm_eff]
    dict set result gm12 [expr {[dict get $result gm1]*[dict get $result gm2]}]
    return $result
}

# The table

proc hohga::corners {args} {
    variable corner_root
    set options [dict create -netlist build/netlist/hohga_core.spice -target 5e-9 -run build/corners \
        -limits [file join $corner_root signoff hohga.limits.toml] -runs 12]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set target [expr {[hohga::number [dict get $options -target]]*1e9}]
    hohga::positive target $target
    set setup [hohga::corner_limits [dict get $options -limits]]
    set limits [dict get $setup limits]
    set points [hohga::corner_points [dict get $setup corners]]
    set run [dict get $options -run]
    file mkdir $run
    variable corner_starts {}
    set copy [hohga::search_copy [dict get $options -netlist] [file join $run hohga_core_search.spice]]

    set rows {}
    foreach point $points {
        set name [dict get $point name]
        if {[catch {hohga::corner_point $copy $point $target [file join $run $name] [dict get $options -runs]} row]} {
            set row [dict create failed $row]
        } else {
            dict set row misses [hohga::corner_misses $row $limits]
        }
        lappend rows [dict merge $point $row]
    }

    set found [lmap row $rows {
        if {[dict exists $row failed] || ![dict get $row found]} continue
        set row
    }]
    set result [dict create rows $rows limits $limits target $target]
    if {[llength $found] >= 2} {
        dict set result ic1_span [hohga::span [concat {*}[lmap row $found {list [dict get $row name] [dict get $row ic1]}]]]
        dict set result gm12_span [hohga::span [concat {*}[lmap row $found {list [dict get $row name] [dict get $row gm12]}]]]
    }
    set warm [hohga::tt_points $found]
    if {[llength $warm] >= 2 && [llength $warm] == [llength [hohga::tt_points $points]]} {
        dict set result exponent [hohga::temperature_exponent [lmap row $warm {list [dict get $row temp] [dict get $row ic1]}]]
        dict set result exponent_points [lmap row $warm {dict get $row name}]
    }
    return $result
}

# Table text

proc hohga::corner_cells {row} {
    set cells [list [dict get $row name] [dict get $row process] [dict get $row hbt] [dict get $row res] \
        [dict get $row cap] [format %.1f [dict get $row vdd]] [format %g [dict get $row temp]]]
    if {[dict exists $row failed]} {
        return [concat $cells [lrepeat 8 -] [list "no result"]]
    }
    set status [expr {[dict get $row found] ? "" : "target not reached"}]
    if {[llength [dict get $row misses]]} {
        set status [string trim "$status [join [dict get $row misses] {, }]"]
    }
    if {$status eq ""} {
        set status ok
    }
    concat $cells [list [format %.3f [expr {[dict get $row ic1]*1e3}]] \
        [format "%.2f to %.2f" [dict get $row l_min_nh] [dict get $row l_max_nh]] \
        [format %.3g [dict get $row rin_min_ohm]] [format %.3g [dict get $row rin_wide_ohm]] \
        [format %.2f [dict get $row q_500m]] [format %.1f [expr {[dict get $row gm1]*1e3}]] \
        [format %.1f [expr {[dict get $row gm2]*1e3}]] [format %.0f [expr {[dict get $row gm12]*1e6}]] $status]
}

proc hohga::corner_headings {} {
    list point MOS HBT R C "VDD (V)" "T (C)" "IC1 (mA)" "L band (nH)" "Re(Z) min to 2 GHz (ohm)" \
        "Re(Z) min 2 to 20 GHz (ohm)" "Q at 500 MHz" "gm1 (mS)" "gm2 (mS)" "gm1 gm2 (mS^2)" misses
}

# Span rows
proc hohga::corner_spans {result} {
    set rows {}
    foreach {key label scale unit} {ic1_span IC1 1e3 mA gm12_span "gm1 gm2" 1e6 mS^2} {
        if {![dict exists $result $key]} {
            lappend rows [list $label undecided]
            continue
        }
        set span [dict get $result $key]
        lappend rows [list $label [format "%.4g %s" [expr {[dict get $span min]*$scale}] $unit] [dict get $span min_at] \
            [format "%.4g %s" [expr {[dict get $span max]*$scale}] $unit] [dict get $span max_at] \
            [format %.2f [dict get $span ratio]]]
    }
    return $rows
}

proc hohga::corner_exponent {result} {
    if {![dict exists $result exponent]} {
        return "The temperature exponent of IC1 is undecided, as a tt point did not reach the target."
    }
    set names [dict get $result exponent_points]
    format "Over %s and %s, IC1 goes as T^n with n = %.3f, fitted by least squares of ln IC1 on ln T with T in kelvin." \
        [join [lrange $names 0 end-1] {, }] [lindex $names end] [dict get $result exponent]
}

# Misses and failures
proc hohga::corner_notes {result} {
    set limits [dict get $result limits]
    set lines {}
    foreach row [dict get $result rows] {
        set name [dict get $row name]
        if {[dict exists $row failed]} {
            set message [string map {\n { }} [dict get $row failed]]
            if {[string length $message] > 300} {
                set message "[string range $message 0 296]..."
            }
            lappend lines "$name has no result, as a run failed: $message"
            continue
        }
        if {![dict get $row found]} {
            lappend lines [format "%s does not reach %.2f nH at 500 MHz for IC1 from 0.05 to 1.5 mA. The nearest is %.3f nH at IC1 = %.3f mA, where the figures of the table are taken." \
                $name [dict get $result target] [dict get $row search_l] [expr {[dict get $row ic1]*1e3}]]
        }
        foreach miss [dict get $row misses] {
            switch -- $miss {
                l_min { set text [format "L falls to %.3f nH, below the %s nH of row l_min" [dict get $row l_min_nh] [dict get $limits l_min]] }
                l_max { set text [format "L rises to %.3f nH, above the %s nH of row l_max" [dict get $row l_max_nh] [dict get $limits l_max]] }
                rin_min { set text [format "Re(Z) from 100 kHz to 2 GHz falls to %.4g ohm, not above the %s ohm of row rin_min" [dict get $row rin_min_ohm] [dict get $limits rin_min]] }
                rin_wide { set text [format "Re(Z) from 2 to 20 GHz falls to %.4g ohm, not above the %s ohm of row rin_wide" [dict get $row rin_wide_ohm] [dict get $limits rin_wide]] }
            }
            lappend lines "$name misses $miss. $text."
        }
    }
    return $lines
}

proc hohga::corner_text {result} {
    set table [concat [list [hohga::corner_headings]] [lmap row [dict get $result rows] {hohga::corner_cells $row}]]
    set widths [lrepeat [llength [lindex $table 0]] 0]
    foreach cells $table {
        set i 0
        foreach cell $cells {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set text {}
    foreach cells $table {
        lappend text [string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend text ""
    foreach span [hohga::corner_spans $result] {
        if {[lindex $span 1] eq "undecided"} {
            lappend text "[lindex $span 0] span: undecided, fewer than two points reached the target"
        } else {
            lassign $span label least least_at greatest greatest_at ratio
            lappend text "$label span: max/min = $ratio, least $least at $least_at, greatest $greatest at $greatest_at"
        }
    }
    lappend text [hohga::corner_exponent $result] {*}[hohga::corner_notes $result]
    join $text \n
}

# Gaps in the table
proc hohga::corner_gaps {result} {
    set gaps {}
    foreach row [dict get $result rows] {
        if {[dict exists $row failed]} {
            lappend gaps "no result at [dict get $row name]"
        }
    }
    foreach {key text} {ic1_span "the span of IC1" gm12_span "the span of gm1 gm2" exponent "the temperature exponent"} {
        if {![dict exists $result $key]} {
            lappend gaps "$text is undecided"
        }
    }
    return $gaps
}

# Commit of the checkout
proc hohga::corner_commit {} {
    variable corner_root
    if {[catch {exec git -C $corner_root rev-parse --short HEAD} commit]} {
        error "git cannot name the commit: $commit"
    }
    if {[catch {exec git -C $corner_root status --porcelain} status]} {
        error "git cannot give the status: $status"
    }
    if {[string trim $status] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc hohga::corner_list_table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach cells $rows {
        set first 1
        foreach cell $cells {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

proc hohga::corner_rst {result command netlist} {
    set commit [hohga::corner_commit]
    set limits [dict get $result limits]
    set lines [list "Corners of hohga_core" "=====================" ""]
    lappend lines "This page is generated. The command" "" "    $command" "" \
        "wrote it at commit $commit, on the netlist \`\`$netlist\`\`." ""
    lappend lines [format "At each point the search sets Q1's emitter current so that L at 500 MHz is %.2f nH, with" [dict get $result target]] \
        "IC2 as drawn. It runs on a copy of the netlist in which an ideal source draws the extra current" \
        "di out of B2 and a second one feeds the same into C1, so the clamp keeps its own current. The" \
        "figures at the found current come from the ac bench of sign-off and from the operating point." \
        "The L band is the lowest and highest L from 100 MHz to 1 GHz. gm1 and gm2 are the effective" \
        "transconductances with re folded in. The points are the corners of the specification" \
        "(Specification of the HOHGA active inductor, corners), the tt corner at the coldest and hottest" \
        "of their temperatures, and the crossings of a slow HBT with fast resistors and capacitors and" \
        "the reverse at both temperature extremes and both supply extremes." ""
    lappend lines {*}[hohga::corner_list_table [concat [list [hohga::corner_headings]] \
        [lmap row [dict get $result rows] {hohga::corner_cells $row}]]] ""

    lappend lines "Spans" "-----" ""
    set spans {}
    foreach span [hohga::corner_spans $result] {
        if {[lindex $span 1] eq "undecided"} {
            lappend spans [list [lindex $span 0] undecided - - - -]
        } else {
            lappend spans $span
        }
    }
    lappend lines {*}[hohga::corner_list_table [concat {{figure least at greatest at "greatest over least"}} $spans]] ""
    lappend lines [hohga::corner_exponent $result] ""

    lappend lines "Misses" "------" ""
    lappend lines "A point misses a row when its L band leaves [dict get $limits l_min] to [dict get $limits l_max] nH (rows l_min and l_max)," \
        "when Re(Z) from 100 kHz to 2 GHz falls to [dict get $limits rin_min] ohm or below (row rin_min), or when" \
        "Re(Z) from 2 to 20 GHz falls to [dict get $limits rin_wide] ohm or below (row rin_wide)." ""
    set notes [hohga::corner_notes $result]
    if {![llength $notes]} {
        lappend lines "Every point reaches the target and meets these rows."
    }
    foreach note $notes {
        lappend lines "* $note"
    }
    join $lines \n
}
