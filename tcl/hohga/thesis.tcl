# The closed form of Anderson, "Realizability limits, distortion, and bias considerations of a
# bipolar active inductor": the bounds on Rin of chapter 3 and the feedback network of chapter 2.
# The six hybrid-pi values are gm1 gm2 Rpi1 Rpi2 Cpi1 Cpi2, with re already folded in.

# Rin bounds of eq. 3.4 and eq. 3.8, lower first, and their geometric mean
proc hohga::bounds {gm1 gm2 rpi1 rpi2 cpi1 cpi2 l} {
    hohga::positive gm1 $gm1 gm2 $gm2 rpi1 $rpi1 rpi2 $rpi2 cpi1 $cpi1 cpi2 $cpi2 l $l
    set pole1 [expr {1.0/($rpi1*$cpi1)}]
    set pole2 [expr {1.0/($rpi2*$cpi2)}]
    set rin1 [expr {$l*$pole1 + 1.0/$gm2}]
    set rin2 [expr {$l*$pole2 + (1.0/$gm2)/(1.0 + ($rpi2*$cpi2 - $rpi1*$cpi1)/($gm1*$rpi1*$rpi2*$cpi2))}]
    set low [expr {min($rin1, $rin2)}]
    set high [expr {max($rin1, $rin2)}]
    list $low $high [expr {sqrt($low*$high)}]
}

# Realizable when the zero of eq. 2.11 lies strictly between its two poles (eq. 2.12 or 2.13).
# Returns {1 ""} or {0 reason}.
proc hohga::verdict {pole1 pole2 sigma} {
    if {$pole1 == $pole2} {
        return [list 0 "the two poles coincide at [format %.4g $pole1] rad/s, so no zero can lie between them"]
    }
    set low [expr {min($pole1, $pole2)}]
    set high [expr {max($pole1, $pole2)}]
    if {$sigma <= $low} {
        return [list 0 "the zero at [format %.4g $sigma] rad/s lies at or below both poles ([format %.4g $low] and [format %.4g $high] rad/s)"]
    }
    if {$sigma >= $high} {
        return [list 0 "the zero at [format %.4g $sigma] rad/s lies at or above both poles ([format %.4g $low] and [format %.4g $high] rad/s)"]
    }
    list 1 ""
}

# K and sigma_z of eq. 2.9 and 2.10, both poles, the verdict and, when realizable, Rf1 Cf1 Rf2 Cf2
# of eq. 2.14 to 2.19
proc hohga::feedback {gm1 gm2 rpi1 rpi2 cpi1 cpi2 l rin} {
    hohga::positive gm1 $gm1 gm2 $gm2 rpi1 $rpi1 rpi2 $rpi2 cpi1 $cpi1 cpi2 $cpi2 l $l rin $rin
    set pole1 [expr {1.0/($rpi1*$cpi1)}]
    set pole2 [expr {1.0/($rpi2*$cpi2)}]
    set k [expr {$gm2/($cpi1*$cpi2)*($l*$gm1 + $cpi1*$rin - $l*$cpi1*$pole2)}]
    set sigma [expr {($rin*($gm1 + 1.0/$rpi1) - $l*$pole2/$rpi1 - $gm1/$gm2)
                     / ($l*($gm1 - $cpi1*$pole2) + $rin*$cpi1)}]
    lassign [hohga::verdict $pole1 $pole2 $sigma] realizable reason
    if {$realizable && $k <= 0} {
        set realizable 0
        set reason "K is [format %.4g $k], so the network would need negative elements"
    }
    set result [dict create k $k sigma_z $sigma pole1 $pole1 pole2 $pole2 realizable $realizable reason $reason]
    if {$realizable} {
        set a [expr {$k*($sigma - $pole1)/($pole2 - $pole1)}]
        set b [expr {$k*($sigma - $pole2)/($pole1 - $pole2)}]
        dict set result rf1 [expr {$rpi1*$cpi1*$a}]
        dict set result cf1 [expr {1.0/$a}]
        dict set result rf2 [expr {$rpi2*$cpi2*$b}]
        dict set result cf2 [expr {1.0/$b}]
    }
    return $result
}
