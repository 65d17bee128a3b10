# hand offset model of the sampling switch, after section 3.4.1 of the document
# (equations 3.9 to 3.15), on kit values from study/kit.tcl

namespace eval model {
    variable boltzmann 1.380649e-23
    variable target 1e9
    variable step 0.01

    # smallest width of each form: the track-and-hold needs two half-size
    # dummies at the kit's 0.42 um minimum, the plain switch has none
    variable floor {boost 0.84 plain 0.42}
}

proc model::check_form {form} {
    variable floor
    if {![dict exists $floor $form]} {
        error "unknown switch form '$form' (boost or plain)"
    }
}

# linear in log width between the measured widths
proc model::at {kit key width} {
    set widths [dict get $kit widths]
    set values [dict get $kit $key]
    if {$width < [lindex $widths 0] * (1 - 1e-9) || $width > [lindex $widths end] * (1 + 1e-9)} {
        error "width $width um lies outside the measured [lindex $widths 0] to [lindex $widths end] um"
    }
    for {set index 1} {$index < [llength $widths] - 1} {incr index} {
        if {$width <= [lindex $widths $index]} {
            break
        }
    }
    set low [lindex $widths $index-1]
    set high [lindex $widths $index]
    set fraction [expr {log($width / $low) / log($high / $low)}]
    return [expr {[lindex $values $index-1] + $fraction * ([lindex $values $index] - [lindex $values $index-1])}]
}

# on-resistance from the product of resistance and width, which varies less
# than the resistance between the measured widths
proc model::ron {kit form width} {
    set products [lmap value [dict get $kit ron_$form] measured [dict get $kit widths] {
        expr {$value * $measured}
    }]
    return [expr {[at [dict replace $kit product $products] product $width] / $width}]
}

# the drawn plate for a nominal capacitance, from the typical corner's fit
proc model::side {reference capacitance} {
    set side [expr {sqrt($capacitance / [dict get $reference mim_ca]) - [dict get $reference mim_dw]}]
    if {$side <= 0} {
        error "$capacitance fF is below the smallest MIM plate"
    }
    return $side
}

# hold capacitance at the corner's MIM setting, in fF
proc model::hold {kit reference capacitance} {
    set side [side $reference $capacitance]
    set plate [expr {$side + [dict get $kit mim_dw]}]
    return [expr {[dict get $kit mim_ca] * $plate * $plate}]
}

# output node in track, in fF: the switch drain, both half-size dummies on
# drain and source with their overlaps to a grounded gate, and the off copy
# from the opposite input, all counted as fixed capacitance at zero bias
proc model::node {kit form width} {
    set junction [at $kit cj $width]
    if {$form eq "plain"} {
        return $junction
    }
    set half [expr {$width / 2.0}]
    return [expr {2 * $junction + 4 * [at $kit cj $half] + 4 * [at $kit cov $half] + [at $kit cov $width]}]
}

proc model::total {kit reference corner form capacitance width} {
    return [expr {[hold $kit $reference $capacitance] + [dict get $corner c_load] * 1e15
        + [node $kit $form $width]}]
}

proc model::bandwidth {kit reference corner form capacitance width} {
    set resistance [expr {[ron $kit $form $width] + [dict get $corner r_source]}]
    set farad [expr {[total $kit $reference $corner $form $capacitance $width] * 1e-15}]
    return [expr {1.0 / (2 * acos(-1) * $resistance * $farad)}]
}

# the gate swing and the overdrive in track
proc model::drive {kit corner form width} {
    set vdd [dict get $corner vdd]
    if {$form eq "boost"} {
        set gate [expr {[dict get $kit boost] * $vdd}]
        return [list [expr {[dict get $corner vcm] + $gate}] [expr {$gate - [at $kit vth_boost $width]}]]
    }
    return [list $vdd [expr {$vdd - [dict get $corner vcm] - [at $kit vth_plain $width]}]]
}

# the switch is widened on the 0.01 um grid from its floor until it holds the
# target bandwidth; a point that reaches the widest measured device, or that
# has no overdrive there, has no solution and gives the reason
proc model::size {kit reference corner form capacitance} {
    variable floor
    variable target
    variable step
    check_form $form
    set width [dict get $floor $form]
    set widest [lindex [dict get $kit widths] end]
    set count 0
    while {1} {
        set reached [bandwidth $kit $reference $corner $form $capacitance $width]
        if {$reached >= $target} {
            break
        }
        incr count
        set next [expr {round(([dict get $floor $form] + $count * $step) / $step) * $step}]
        if {$next > $widest} {
            return [dict create width "" bandwidth $reached \
                reason [format "%.3g GHz at the widest measured %.2f um" [expr {$reached / 1e9}] $width]]
        }
        set width $next
    }
    lassign [drive $kit $corner $form $width] swing overdrive
    if {$overdrive <= 0} {
        return [dict create width "" bandwidth $reached \
            reason [format "no overdrive at %.2f um (%.3f V)" $width $overdrive]]
    }
    return [dict create width $width bandwidth $reached reason ""]
}

# the terms of equations 3.9 to 3.14 for a differential pair of halves, as
# sigmas in volts, and their root sums with and without kT/C (3.15)
proc model::terms {kit reference corner form capacitance width} {
    check_form $form
    set length [dict get $kit length]
    set area [expr {$width * $length}]
    set hold [hold $kit $reference $capacitance]
    set node [total $kit $reference $corner $form $capacitance $width]
    set channel [expr {$area * [dict get $kit cox]}]
    set overlap [at $kit cov $width]
    lassign [drive $kit $corner $form $width] swing overdrive

    # the hold capacitors alone mismatch, so their relative pair mismatch is
    # scaled by their share of the node
    set capacitor [expr {[dict get $kit amim] / sqrt($hold) * $hold / $node}]
    set coupling [expr {$overlap * $node / pow($node + $overlap, 2) * $swing}]

    set kelvin [expr {[dict get $corner temp] + 273.15}]
    dict set terms ktc [ktc [expr {$node * 1e-15}] $kelvin]
    dict set terms overlap_c [expr {$coupling * $capacitor}]
    dict set terms injection_c [expr {$channel / $node * $overdrive * $capacitor}]
    dict set terms injection_wl [expr {$channel / $node * $overdrive * [dict get $kit awl] / sqrt($area)}]
    # 3.13 as printed has no voltage factor: it is read as the threshold error
    # times the sensitivity of the channel charge to it, W L Cox / C
    dict set terms injection_vt [expr {$channel / $node * [at $kit avt $width] / sqrt($area)}]
    dict set terms overlap_ov [expr {$coupling * [dict get $kit aov] / sqrt($area)}]

    set squares 0.0
    foreach key {overlap_c injection_c injection_wl injection_vt overlap_ov} {
        set squares [expr {$squares + pow([dict get $terms $key], 2)}]
    }
    dict set terms mismatch [expr {sqrt($squares)}]
    dict set terms total [expr {sqrt($squares + pow([dict get $terms ktc], 2))}]
    return $terms
}

# 3.9, the pair's kT/C noise for a capacitance in F at a temperature in K
proc model::ktc {farad kelvin} {
    variable boltzmann
    if {$farad <= 0 || $kelvin <= 0} {
        error "kT/C needs a positive capacitance and temperature"
    }
    return [expr {sqrt(2 * $boltzmann * $kelvin / $farad)}]
}

# one point of the sweep: the width and bandwidth, then the terms where the
# point has a solution
proc model::point {kit reference corner form capacitance} {
    set point [size $kit $reference $corner $form $capacitance]
    if {[dict get $point width] eq ""} {
        return $point
    }
    return [dict merge $point [terms $kit $reference $corner $form $capacitance [dict get $point width]]]
}
