package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# the real draw step needs Magic; this one records its calls
rename pantile::gen::resstring_draw pantile::gen::resstring_draw_magic
proc pantile::gen::resstring_draw {cell params} {
    lappend ::resstring_draws [list $cell $params]
    return [dict get [pantile::gen::resstring_plan $params] pins]
}

proc resstring_try {params} {
    set ::resstring_draws {}
    set failed [catch {pantile::gen::resstring test_cell $params} message]
    return [list $failed [llength $::resstring_draws] $message]
}

# a stop must name the parameter, the value and the bound, and draw nothing
proc resstring_stop {params pattern} {
    lassign [resstring_try $params] failed draws message
    if {!$failed} {
        return "passed: $message"
    }
    if {$draws != 0} {
        return "drew $draws times: $message"
    }
    if {![string match $pattern $message]} {
        return "message: $message"
    }
    return stopped
}

proc resstring_pass {params} {
    lassign [resstring_try $params] failed draws message
    if {$failed} {
        return "stopped: $message"
    }
    return "drawn $draws"
}

proc resstring_plan {params} {
    pantile::gen::resstring_plan [pantile::gen::resstring_params $params]
}

proc resstring_boxes {plan layer} {
    set boxes {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend boxes [lrange $shape 1 end]
        }
    }
    return $boxes
}

# boxes that share area, edges excluded
proc resstring_overlap {one other} {
    lassign $one ax0 ay0 ax1 ay1
    lassign $other bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

proc resstring_inside {inner outer {margin 0.0}} {
    lassign $inner llx lly urx ury
    lassign $outer x0 y0 x1 y1
    set e 1e-9
    expr {$llx >= $x0 + $margin - $e && $lly >= $y0 + $margin - $e \
        && $urx <= $x1 - $margin + $e && $ury <= $y1 - $margin + $e}
}

# column index (0 is the left dummy) and end of every end contact that a
# metal2 pin reaches through its via1 and metal1, as {column end} pairs
proc resstring_reach {plan pin} {
    set bodies [lsort -real -index 0 [resstring_boxes $plan xhrpoly]]
    set metals [resstring_boxes $plan metal1]
    set reached {}
    foreach cut [resstring_boxes $plan via1] {
        if {![resstring_inside $cut $pin]} continue
        foreach metal $metals {
            if {![resstring_inside $cut $metal]} continue
            foreach contact [resstring_boxes $plan xpc] {
                if {![resstring_overlap $metal $contact]} continue
                set column [lsearch -real -index 0 $bodies [lindex $contact 0]]
                set end [expr {[lindex $contact 1] >= [lindex $bodies $column 3] ? "top" : "bottom"}]
                if {[list $column $end] ni $reached} {
                    lappend reached [list $column $end]
                }
            }
        }
    }
    return [lsort $reached]
}

test resstring-defaults-1 {every accepted parameter has a default} -body {
    lsort [dict keys [pantile::gen::resstring_defaults]]
} -result {length segments spacing tap_width width}

test resstring-defaults-2 {the defaults pass the check and draw once} -body {
    resstring_pass {}
} -result {drawn 1}

test resstring-defaults-3 {the checked values are drawn as written on the grid} -body {
    resstring_try {}
    lindex $::resstring_draws 0
} -result {test_cell {width 0.35 length 4.060 segments 4 spacing 0.480 tap_width 0.290}}

# width
test resstring-width-1 {every kit width passes} -body {
    lmap width {0.35 0.69 1.41 2.85 5.73} {resstring_pass [list width $width]}
} -result [lrepeat 5 {drawn 1}]

test resstring-width-2 {a width just under the narrowest kit width stops} -body {
    resstring_stop {width 0.345} {resstring: width = 0.345 um is not one of the kit widths 0.35, 0.69, 1.41, 2.85, 5.73 um}
} -result stopped

test resstring-width-3 {a width between kit widths stops} -body {
    resstring_stop {width 0.7} {resstring: width = 0.7 um is not one of the kit widths*}
} -result stopped

test resstring-width-4 {a width just over the widest kit width stops} -body {
    resstring_stop {width 5.735} {resstring: width = 5.735 um is not one of the kit widths*}
} -result stopped

test resstring-width-5 {a kit width written another way is drawn as the kit width} -body {
    resstring_try {width 6.9e-1}
    dict get [lindex $::resstring_draws 0 1] width
} -result 0.69

test resstring-width-6 {a width with a unit is garbled} -body {
    resstring_stop {width 0.35um} {resstring: width = '0.35um' is not a number}
} -result stopped

test resstring-width-7 {NaN is no width} -body {
    resstring_stop {width NaN} {resstring: width = 'NaN' is not a number}
} -result stopped

test resstring-width-8 {an infinite width is no kit width} -body {
    resstring_stop {width Inf} {resstring: width = Inf um is not one of the kit widths*}
} -result stopped

test resstring-width-9 {an empty width is missing} -body {
    resstring_stop {width {}} {resstring: parameter width is missing}
} -result stopped

# segment length
test resstring-length-1 {length at the kit minimum passes} -body {
    resstring_pass {length 0.51}
} -result {drawn 1}

test resstring-length-2 {length just under the kit minimum stops} -body {
    resstring_stop {length 0.505} {resstring: length = 0.505 um is below the kit (P+ poly.1a) minimum 0.51 um}
} -result stopped

test resstring-length-3 {length at its maximum passes} -body {
    resstring_pass {length 50}
} -result {drawn 1}

test resstring-length-4 {length just over its maximum stops} -body {
    resstring_stop {length 50.005} {resstring: length = 50.005 um is above the maximum 50.0 um}
} -result stopped

test resstring-length-5 {a length off the grid stops} -body {
    resstring_stop {length 4.062} {resstring: length = 4.062 um is off the 0.005 um grid}
} -result stopped

test resstring-length-6 {a garbled length stops} -body {
    resstring_stop {length 4,06} {resstring: length = '4,06' is not a number}
} -result stopped

test resstring-length-7 {NaN is no length} -body {
    resstring_stop {length nan} {resstring: length = 'nan' is not a number}
} -result stopped

test resstring-length-8 {an infinite length stops at the maximum} -body {
    resstring_stop {length Inf} {resstring: length = Inf um is above the maximum 50.0 um}
} -result stopped

test resstring-length-9 {a negative length stops at the minimum} -body {
    resstring_stop {length -4.06} {resstring: length = -4.06 um is below the kit (P+ poly.1a) minimum 0.51 um}
} -result stopped

# segment count
test resstring-segments-1 {one segment passes} -body {
    resstring_pass {segments 1}
} -result {drawn 1}

test resstring-segments-2 {no segment stops} -body {
    resstring_stop {segments 0} {resstring: segments = 0 is below the minimum 1}
} -result stopped

test resstring-segments-3 {the most segments pass} -body {
    resstring_pass {segments 64}
} -result {drawn 1}

test resstring-segments-4 {one segment more than the most stops} -body {
    resstring_stop {segments 65} {resstring: segments = 65 is above the maximum 64}
} -result stopped

test resstring-segments-5 {a count written as a fraction stops} -body {
    resstring_stop {segments 4.0} {resstring: segments = '4.0' is not a whole number}
} -result stopped

test resstring-segments-6 {a count in words stops} -body {
    resstring_stop {segments four} {resstring: segments = 'four' is not a whole number}
} -result stopped

test resstring-segments-7 {a negative count stops} -body {
    resstring_stop {segments -2} {resstring: segments = -2 is below the minimum 1}
} -result stopped

# spacing between bodies
test resstring-spacing-1 {spacing at the kit minimum passes} -body {
    resstring_pass {spacing 0.21}
} -result {drawn 1}

test resstring-spacing-2 {spacing just under the kit minimum stops} -body {
    resstring_stop {spacing 0.205} {resstring: spacing = 0.205 um is below the kit (poly.2) minimum 0.21 um}
} -result stopped

test resstring-spacing-3 {spacing at its maximum passes} -body {
    resstring_pass {spacing 10}
} -result {drawn 1}

test resstring-spacing-4 {spacing just over its maximum stops} -body {
    resstring_stop {spacing 10.005} {resstring: spacing = 10.005 um is above the maximum 10.0 um}
} -result stopped

test resstring-spacing-5 {a spacing off the grid stops} -body {
    resstring_stop {spacing 0.483} {resstring: spacing = 0.483 um is off the 0.005 um grid}
} -result stopped

test resstring-spacing-6 {a garbled spacing stops} -body {
    resstring_stop {spacing wide} {resstring: spacing = 'wide' is not a number}
} -result stopped

# tap ring width
test resstring-tap-1 {tap width at the kit minimum passes} -body {
    resstring_pass {tap_width 0.29}
} -result {drawn 1}

test resstring-tap-2 {tap width just under the kit minimum stops} -body {
    resstring_stop {tap_width 0.285} {resstring: tap_width = 0.285 um is below the kit minimum 0.29 um}
} -result stopped

test resstring-tap-3 {tap width at its maximum passes} -body {
    resstring_pass {tap_width 5.0}
} -result {drawn 1}

test resstring-tap-4 {tap width just over its maximum stops} -body {
    resstring_stop {tap_width 5.005} {resstring: tap_width = 5.005 um is above the maximum 5.0 um}
} -result stopped

test resstring-tap-5 {a tap width off the grid stops} -body {
    resstring_stop {tap_width 0.292} {resstring: tap_width = 0.292 um is off the 0.005 um grid}
} -result stopped

test resstring-tap-6 {a garbled tap width stops} -body {
    resstring_stop {tap_width 0.29.1} {resstring: tap_width = '0.29.1' is not a number}
} -result stopped

# the ring's opening, the one limit that combines parameters
test resstring-opening-1 {the widest string whose ring fits passes} -body {
    resstring_pass {width 5.73 length 50 segments 64 spacing 9.55 tap_width 5}
} -result {drawn 1}

test resstring-opening-2 {one grid step more spacing stops before the plan} -body {
    resstring_stop {width 5.73 length 50 segments 64 spacing 9.555 tap_width 5} \
        {resstring: segments = 64, width = 5.73 um and spacing = 9.555 um make the ring's opening 1000.215 um wide, above the maximum 1000.0 um}
} -result stopped

test resstring-opening-3 {the review's set stops in the check, not in the plan} -body {
    resstring_stop {width 5.73 length 50 segments 64 spacing 10 tap_width 5} \
        {resstring: segments = 64, width = 5.73 um and spacing = 10.000 um make the ring's opening 1029.140 um wide, above the maximum 1000.0 um}
} -result stopped

# keys and cell names
test resstring-keys-1 {an unknown parameter stops} -body {
    resstring_stop {segments 4 pitch 0.83} {resstring: unknown parameter 'pitch' (accepted: width, length, segments, spacing, tap_width)}
} -result stopped

test resstring-keys-2 {an empty count is missing} -body {
    resstring_stop {segments {}} {resstring: parameter segments is missing}
} -result stopped

test resstring-keys-3 {parameters that are not a dictionary stop} -body {
    resstring_stop {width 0.35 length} {resstring: parameters must be a dictionary of name and value*}
} -result stopped

test resstring-keys-4 {a missing key in the checked set stops} -body {
    list [catch {pantile::gen::resstring_check {width 0.35 length 4.06 segments 4 spacing 0.48}} message] $message
} -result {1 {resstring: parameter tap_width is missing}}

test resstring-cell-1 {a cell name that is no identifier stops before drawing} -body {
    set ::resstring_draws {}
    list [catch {pantile::gen::resstring {res string} {}} message] $message [llength $::resstring_draws]
} -result {1 {resstring: cell name 'res string' is not a plain identifier} 0}

# plan geometry
test resstring-plan-1 {every coordinate on the 0.005 um grid} -body {
    set off {}
    foreach params {
        {}
        {width 5.73 length 7.005 segments 3 spacing 0.215 tap_width 0.335}
        {width 1.41 length 0.51 segments 1 spacing 0.21}
        {width 0.69 length 12.345 segments 7 spacing 1.005 tap_width 1.005}
    } {
        set plan [resstring_plan $params]
        set boxes [lmap shape [dict get $plan shapes] {lrange $shape 1 end}]
        foreach pin [dict values [dict get $plan pins]] {
            lappend boxes [lrange $pin 1 end]
        }
        foreach feature [dict get $plan features] {
            lappend boxes [lrange $feature 2 5]
        }
        lappend boxes [dict get $plan outline]
        foreach box $boxes {
            foreach value $box {
                set steps [expr {$value / 0.005}]
                if {abs($steps - round($steps)) > 1e-6} {
                    lappend off $value
                }
            }
        }
    }
    set off
} -result {}

test resstring-plan-2 {pins T0 to TN in order, then B; taps on metal2, B on metal1} -body {
    set plan [resstring_plan {segments 3}]
    list [dict keys [dict get $plan pins]] \
        [lmap pin [dict values [dict get $plan pins]] {lindex $pin 0}] \
        [dict get $plan uses]
} -result {{T0 T1 T2 T3 B} {metal2 metal2 metal2 metal2 metal1} {T0 signal T1 signal T2 signal T3 signal B ground}}

test resstring-plan-3 {one body a segment and one a dummy, all of one size, length less 0.16 um long} -body {
    set plan [resstring_plan {width 1.41 length 5.0 segments 5}]
    set sizes {}
    foreach body [resstring_boxes $plan xhrpoly] {
        lassign $body llx lly urx ury
        lappend sizes [format "%.3f x %.3f" [expr {$urx - $llx}] [expr {$ury - $lly}]]
    }
    list [llength $sizes] [lsort -unique $sizes]
} -result {7 {{1.410 x 4.840}}}

test resstring-plan-4 {bodies lie side by side at the given spacing} -body {
    set plan [resstring_plan {width 0.69 segments 4 spacing 0.3}]
    set bodies [lsort -real -index 0 [resstring_boxes $plan xhrpoly]]
    set gaps {}
    for {set k 1} {$k < [llength $bodies]} {incr k} {
        lappend gaps [format %.3f [expr {[lindex $bodies $k 0] - [lindex $bodies $k-1 2]}]]
    }
    lsort -unique $gaps
} -result 0.300

test resstring-plan-5 {each body has a 2.16 um end contact on both ends} -body {
    set plan [resstring_plan {segments 2}]
    set missing {}
    foreach body [resstring_boxes $plan xhrpoly] {
        lassign $body llx lly urx ury
        foreach want [list [list $llx [expr {$lly - 2.16}] $urx $lly] [list $llx $ury $urx [expr {$ury + 2.16}]]] {
            set found 0
            foreach contact [resstring_boxes $plan xpc] {
                if {[lmap value $contact {format %.3f $value}] eq [lmap value $want {format %.3f $value}]} {
                    set found 1
                }
            }
            if {!$found} {
                lappend missing $want
            }
        }
    }
    set missing
} -result {}

test resstring-plan-6 {an even string: every tap reaches exactly the ends it joins} -body {
    set plan [resstring_plan {segments 4}]
    lmap name {T0 T1 T2 T3 T4} {resstring_reach $plan [lrange [dict get $plan pins $name] 1 end]}
} -result {{{1 bottom}} {{1 top} {2 top}} {{2 bottom} {3 bottom}} {{3 top} {4 top}} {{4 bottom}}}

test resstring-plan-7 {an odd string ends at the top} -body {
    set plan [resstring_plan {segments 3 width 2.85}]
    lmap name {T0 T1 T2 T3} {resstring_reach $plan [lrange [dict get $plan pins $name] 1 end]}
} -result {{{1 bottom}} {{1 top} {2 top}} {{2 bottom} {3 bottom}} {{3 top}}}

test resstring-plan-8 {one segment has a tap at each end} -body {
    set plan [resstring_plan {segments 1}]
    lmap name {T0 T1} {resstring_reach $plan [lrange [dict get $plan pins $name] 1 end]}
} -result {{{1 bottom}} {{1 top}}}

test resstring-plan-9 {both ends of each dummy, and no segment end, touch the ring's metal1} -body {
    set plan [resstring_plan {segments 3}]
    lassign [lindex [dict get $plan features] 0] _ _ x0 y0 x1 y1 width
    set opening [list [expr {$x0 + $width}] [expr {$y0 + $width}] [expr {$x1 - $width}] [expr {$y1 - $width}]]
    set bodies [lsort -real -index 0 [resstring_boxes $plan xhrpoly]]
    set strips {}
    set inner {}
    foreach metal [resstring_boxes $plan metal1] {
        if {[resstring_inside $metal $opening]} {
            lappend inner $metal
        } else {
            lappend strips $metal
        }
    }
    set tied {}
    foreach metal $inner {
        lassign $metal mx0 my0 mx1 my1
        set touches 0
        foreach strip $strips {
            lassign $strip sx0 sy0 sx1 sy1
            if {$mx0 <= $sx1 && $sx0 <= $mx1 && $my0 <= $sy1 && $sy0 <= $my1} {
                set touches 1
            }
        }
        if {!$touches} continue
        foreach contact [resstring_boxes $plan xpc] {
            if {[resstring_overlap $metal $contact]} {
                set column [lsearch -real -index 0 $bodies [lindex $contact 0]]
                lappend tied [list $column [expr {[lindex $contact 1] >= [lindex $bodies $column 3] ? "top" : "bottom"}]]
            }
        }
    }
    lsort $tied
} -result {{0 bottom} {0 top} {4 bottom} {4 top}}

test resstring-plan-10 {no tap's metal2 or via1 touches another tap's} -body {
    set plan [resstring_plan {segments 6 spacing 0.21}]
    set pads [resstring_boxes $plan metal2]
    set touching 0
    for {set i 0} {$i < [llength $pads]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $pads]} {incr j} {
            lassign [lindex $pads $i] ax0 ay0 ax1 ay1
            lassign [lindex $pads $j] bx0 by0 bx1 by1
            if {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1} {
                incr touching
            }
        }
    }
    list [llength $pads] $touching
} -result {7 0}

test resstring-plan-11 {every via1 sits in metal1 and metal2 with 0.03 um to spare along its length} -body {
    set plan [resstring_plan {width 0.35 segments 3}]
    set bad {}
    foreach cut [resstring_boxes $plan via1] {
        lassign $cut x0 y0 x1 y1
        if {abs($x1 - $x0 - 0.26) > 1e-6 || abs($y1 - $y0 - 0.26) > 1e-6} {
            lappend bad "size $cut"
        }
        set grown [list $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]]
        foreach layer {metal1 metal2} {
            set held 0
            foreach metal [resstring_boxes $plan $layer] {
                if {[resstring_inside $grown $metal]} {
                    set held 1
                }
            }
            if {!$held} {
                lappend bad "$layer $cut"
            }
        }
    }
    set bad
} -result {}

test resstring-plan-12 {the string keeps 0.48 um from the inside of the ring} -body {
    set results {}
    foreach params {{} {width 5.73 segments 2 tap_width 1.0}} {
        set plan [resstring_plan $params]
        lassign [lindex [dict get $plan features] 0] _ _ x0 y0 x1 y1 width
        set opening [list [expr {$x0 + $width}] [expr {$y0 + $width}] [expr {$x1 - $width}] [expr {$y1 - $width}]]
        set near 0
        foreach layer {xhrpoly xpc} {
            foreach box [resstring_boxes $plan $layer] {
                if {![resstring_inside $box $opening 0.48]} {
                    incr near
                }
            }
        }
        lappend results $near
    }
    set results
} -result {0 0}

test resstring-plan-13 {features: the p ring and the body of each dummy} -body {
    set plan [resstring_plan {segments 4 width 0.69 tap_width 0.5}]
    set bodies [lsort -real -index 0 [resstring_boxes $plan xhrpoly]]
    set features [dict get $plan features]
    list [llength $features] [lrange [lindex $features 0] 0 1] [lindex $features 0 end] \
        [expr {[lrange [lindex $features 1] 2 end] eq [lindex $bodies 0]}] \
        [expr {[lrange [lindex $features 2] 2 end] eq [lindex $bodies end]}] \
        [lmap feature [lrange $features 1 end] {lrange $feature 0 1}]
} -result {3 {ring p} 0.500 1 1 {{dummy resistor} {dummy resistor}}}

test resstring-plan-14 {the outline is the ring's outer box, with its corner at the origin} -body {
    set plan [resstring_plan {}]
    list [dict get $plan outline] [lrange [lindex [dict get $plan features] 0] 2 5]
} -result {{0.000 0.000 6.040 9.760} {0.000 0.000 6.040 9.760}}

test resstring-plan-15 {the ring is the guardring generator's, on net B} -body {
    set plan [resstring_plan {tap_width 0.4}]
    set ring [pantile::gen::guardring_plan [pantile::gen::guardring_params \
        [list type p box {0.4 0.4 5.86 9.58} width 0.4 pitch 0.5 net B]]]
    list [expr {[lrange [dict get $plan shapes] 0 [llength [dict get $ring shapes]]-1] eq [dict get $ring shapes]}] \
        [dict get $plan pins B] [dict get $ring pins B]
} -result {1 {metal1 0.000 0.000 6.260 0.400} {metal1 0.000 0.000 6.260 0.400}}

test resstring-feature-1 {a dummy feature of the resistor kind} -body {
    pantile::gen::dummy_feature resistor 0.77 2.93 1.12 6.83
} -result {dummy resistor 0.770 2.930 1.120 6.830}

cleanupTests
