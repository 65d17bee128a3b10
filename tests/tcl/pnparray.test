package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# the real draw step needs Magic; this one counts its calls
rename pantile::gen::pnparray_draw pantile::gen::pnparray_draw_magic
proc pantile::gen::pnparray_draw {cell params} {
    lappend ::pnparray_draws $params
    return [dict get [pantile::gen::pnparray_plan $params] pins]
}

proc pnparray_try {params} {
    set ::pnparray_draws {}
    set failed [catch {pantile::gen::pnparray test_cell $params} message]
    return [list $failed [llength $::pnparray_draws] $message]
}

# a stop names the parameter, the value and the bound, and draws nothing
proc pnparray_stop {params pattern} {
    lassign [pnparray_try $params] failed draws message
    if {!$failed} {
        return "drew: $message"
    }
    if {$draws != 0} {
        return "stopped after $draws draws: $message"
    }
    if {![string match $pattern $message]} {
        return "message: $message"
    }
    return stopped
}

proc pnparray_pass {params} {
    lassign [pnparray_try $params] failed draws message
    if {$failed} {
        return "stopped: $message"
    }
    return "drawn $draws"
}

test pnparray-defaults-1 {every accepted parameter has a default} -body {
    lsort [dict keys [pantile::gen::pnparray_defaults]]
} -result {emitter pitch ring_width spacing}

test pnparray-defaults-2 {the defaults draw once, as checked} -body {
    pnparray_try {}
    set ::pnparray_draws
} -result {{emitter 0.68 spacing 1.270 ring_width 0.360 pitch 0.500}}

test pnparray-demo-1 {the demo parameter file passes the parameter step} -body {
    pantile::gen::pnparray_params [pantile::gen::read_params pnparray \
        [file join $root layout pnparray_demo.params]]
} -result {emitter 0.68 spacing 1.270 ring_width 0.360 pitch 0.500}

test pnparray-demo-2 {the demo returns its cell and the four pins} -body {
    lassign [pantile::gen::pnparray pnparray_demo {}] cell pins
    list $cell [dict keys $pins] [lmap pin [dict values $pins] {lindex $pin 0}]
} -result {pnparray_demo {E1 E8 B C} {metal2 metal2 metal2 metal1}}

# emitter
test pnparray-emitter-1 {the small emitter} -body {pnparray_pass {emitter 0.68}} -result {drawn 1}
test pnparray-emitter-2 {the large emitter} -body {pnparray_pass {emitter 3.40}} -result {drawn 1}
test pnparray-emitter-3 {a size written another way names the same emitter} -body {
    lmap value {3.4 0.680 6.8e-1} {
        dict get [pantile::gen::pnparray_params [list emitter $value]] emitter
    }
} -result {3.40 0.68 0.68}
test pnparray-emitter-4 {just under the small emitter} -body {
    pnparray_stop {emitter 0.675} "pnparray: emitter = '0.675' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-5 {just over the small emitter} -body {
    pnparray_stop {emitter 0.685} "pnparray: emitter = '0.685' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-6 {just under the large emitter} -body {
    pnparray_stop {emitter 3.395} "pnparray: emitter = '3.395' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-7 {just over the large emitter} -body {
    pnparray_stop {emitter 3.405} "pnparray: emitter = '3.405' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-8 {a size between the two} -body {
    pnparray_stop {emitter 1.0} "pnparray: emitter = '1.0' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-9 {a garbled emitter} -body {
    pnparray_stop {emitter big} "pnparray: emitter = 'big' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-10 {NaN is no emitter} -body {
    pnparray_stop {emitter NaN} "pnparray: emitter = 'NaN' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-11 {a model name is no emitter} -body {
    pnparray_stop {emitter W0p68L0p68} "pnparray: emitter = 'W0p68L0p68' is not one of 0.68, 3.40"
} -result stopped
test pnparray-emitter-12 {an empty emitter is missing} -body {
    pnparray_stop {emitter {}} "pnparray: parameter emitter is missing"
} -result stopped

# spacing between the n-wells
test pnparray-spacing-1 {spacing at the n-well rule} -body {pnparray_pass {spacing 1.27}} -result {drawn 1}
test pnparray-spacing-2 {spacing just under the n-well rule} -body {
    pnparray_stop {spacing 1.265} "pnparray: spacing = 1.265 um is below the n-well (nwell.2a) minimum 1.27 um"
} -result stopped
test pnparray-spacing-3 {spacing at the maximum} -body {pnparray_pass {spacing 10.0}} -result {drawn 1}
test pnparray-spacing-4 {spacing just over the maximum} -body {
    pnparray_stop {spacing 10.005} "pnparray: spacing = 10.005 um is above the maximum 10.0 um"
} -result stopped
test pnparray-spacing-5 {spacing off the grid} -body {
    pnparray_stop {spacing 1.2725} "pnparray: spacing = 1.2725 um is off the 0.005 um grid"
} -result stopped
test pnparray-spacing-6 {a garbled spacing} -body {
    pnparray_stop {spacing 1.27um} "pnparray: spacing = '1.27um' is not a number"
} -result stopped
test pnparray-spacing-7 {NaN is no spacing} -body {
    pnparray_stop {spacing NaN} "pnparray: spacing = 'NaN' is not a number"
} -result stopped
test pnparray-spacing-8 {an infinite spacing stops at the maximum} -body {
    pnparray_stop {spacing Inf} "pnparray: spacing = Inf um is above the maximum 10.0 um"
} -result stopped
test pnparray-spacing-9 {a negative spacing} -body {
    pnparray_stop {spacing -1.27} "pnparray: spacing = -1.27 um is below the n-well (nwell.2a) minimum 1.27 um"
} -result stopped

# ring width
test pnparray-ring-1 {the narrowest ring} -body {pnparray_pass {ring_width 0.29}} -result {drawn 1}
test pnparray-ring-2 {a ring just under the narrowest} -body {
    pnparray_stop {ring_width 0.285} "pnparray: ring_width = 0.285 um is below the minimum 0.29 um"
} -result stopped
test pnparray-ring-3 {the widest ring} -body {pnparray_pass {ring_width 2.0}} -result {drawn 1}
test pnparray-ring-4 {a ring just over the widest} -body {
    pnparray_stop {ring_width 2.005} "pnparray: ring_width = 2.005 um is above the maximum 2.0 um"
} -result stopped
test pnparray-ring-5 {a ring width off the grid} -body {
    pnparray_stop {ring_width 0.333} "pnparray: ring_width = 0.333 um is off the 0.005 um grid"
} -result stopped
test pnparray-ring-6 {a garbled ring width} -body {
    pnparray_stop {ring_width wide} "pnparray: ring_width = 'wide' is not a number"
} -result stopped

# contact pitch of the rings
test pnparray-pitch-1 {the densest contacts} -body {pnparray_pass {pitch 0.36}} -result {drawn 1}
test pnparray-pitch-2 {contacts just closer than the densest} -body {
    pnparray_stop {pitch 0.355} "pnparray: pitch = 0.355 um is below the minimum 0.36 um"
} -result stopped
test pnparray-pitch-3 {the sparsest contacts} -body {pnparray_pass {pitch 10.0}} -result {drawn 1}
test pnparray-pitch-4 {contacts just sparser than the sparsest} -body {
    pnparray_stop {pitch 10.005} "pnparray: pitch = 10.005 um is above the maximum 10.0 um"
} -result stopped
test pnparray-pitch-5 {a pitch off the grid} -body {
    pnparray_stop {pitch 0.5025} "pnparray: pitch = 0.5025 um is off the 0.005 um grid"
} -result stopped
test pnparray-pitch-6 {a garbled pitch} -body {
    pnparray_stop {pitch 0,5} "pnparray: pitch = '0,5' is not a number"
} -result stopped

# the input as a whole
test pnparray-input-1 {an unknown parameter} -body {
    pnparray_stop {emitter 0.68 area 0.4624} "pnparray: unknown parameter 'area' (accepted: emitter, spacing, ring_width, pitch)"
} -result stopped
test pnparray-input-2 {parameters that are no dictionary} -body {
    pnparray_stop {emitter 0.68 spacing} "pnparray: parameters must be a dictionary*"
} -result stopped
test pnparray-input-3 {a cell name that is no identifier stops before drawing} -body {
    set ::pnparray_draws {}
    list [catch {pantile::gen::pnparray {bad cell} {}} message] $message [llength $::pnparray_draws]
} -result {1 {pnparray: cell name 'bad cell' is not a plain identifier} 0}
test pnparray-input-4 {the first bad value stops, with a later one bad too} -body {
    pnparray_stop {emitter 0.5 pitch 0.1} "pnparray: emitter = '0.5'*"
} -result stopped
test pnparray-check-1 {the check alone wants every parameter} -body {
    list [catch {pantile::gen::pnparray_check {emitter 0.68 spacing 1.27 ring_width 0.36}} message] $message
} -result {1 {pnparray: parameter pitch is missing}}
test pnparray-check-2 {the check alone refuses an unknown parameter} -body {
    set params [dict set [pantile::gen::pnparray_defaults] colour red]
    catch {pantile::gen::pnparray_check $params} message
    string match "pnparray: unknown parameter 'colour'*" $message
} -result 1

# the plan that the draw step paints
proc pnparray_plan {params} {
    pantile::gen::pnparray_plan [pantile::gen::pnparray_params $params]
}

proc pnparray_boxes {plan layer} {
    lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc pnparray_encloses {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner llx lly urx ury
    expr {$x0 <= $llx + 1e-9 && $y0 <= $lly + 1e-9 && $x1 >= $urx - 1e-9 && $y1 >= $ury - 1e-9}
}

# overlapping or touching; corner contact counts, to err on the side of a short
proc pnparray_touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 + 1e-9 && $bx0 <= $ax1 + 1e-9 && $ay0 <= $by1 + 1e-9 && $by0 <= $ay1 + 1e-9}
}

# the boxes of one layer reached from a start box
proc pnparray_reach {boxes start} {
    set reached [list $start]
    set pending [list $start]
    while {[llength $pending]} {
        set pending [lassign $pending box]
        foreach other $boxes {
            if {$other ni $reached && [pnparray_touch $box $other]} {
                lappend reached $other
                lappend pending $other
            }
        }
    }
    return $reached
}

# emitters (pdiff boxes) under the metal2 reached from a pin through a via1
proc pnparray_emitters_of {plan pin} {
    set metal2 [pnparray_reach [pnparray_boxes $plan metal2] [lrange [dict get $plan pins $pin] 1 end]]
    set found {}
    foreach emitter [pnparray_boxes $plan pdiff] {
        foreach via [pnparray_boxes $plan via1] {
            if {![pnparray_encloses $emitter $via]} continue
            foreach box $metal2 {
                if {[pnparray_touch $box $via]} {
                    lappend found $emitter
                    break
                }
            }
        }
    }
    return [lsort -unique $found]
}

proc pnparray_centre {box} {
    lassign $box llx lly urx ury
    list [format %.3f [expr {($llx + $urx) / 2.0}]] [format %.3f [expr {($lly + $ury) / 2.0}]]
}

proc pnparray_off_grid {plan} {
    set found {}
    foreach box [concat [dict get $plan shapes] [dict values [dict get $plan pins]]] {
        foreach value [lrange $box 1 end] {
            set steps [expr {$value / 0.005}]
            if {abs($steps - round($steps)) > 1e-6} {
                lappend found $box
                break
            }
        }
    }
    return $found
}

set pnparray_sets {
    {}
    {emitter 3.40}
    {ring_width 0.295 spacing 1.275 pitch 0.365}
    {emitter 3.40 ring_width 0.455 spacing 2.005 pitch 0.745}
    {ring_width 2.0 pitch 10.0 spacing 10.0}
}

test pnparray-plan-1 {every shape and pin on the 0.005 um grid} -body {
    lmap params $pnparray_sets {llength [pnparray_off_grid [pnparray_plan $params]]}
} -result {0 0 0 0 0}

test pnparray-plan-2 {nine emitters of the chosen size, each in its own base well} -body {
    lmap params [lrange $pnparray_sets 0 1] {
        set plan [pnparray_plan $params]
        set wells [pnparray_boxes $plan pnp]
        set sizes {}
        set homes {}
        foreach emitter [pnparray_boxes $plan pdiff] {
            lassign $emitter llx lly urx ury
            lappend sizes [format %.2f [expr {$urx - $llx}]]x[format %.2f [expr {$ury - $lly}]]
            lappend homes [llength [lmap well $wells {
                if {![pnparray_encloses $well $emitter]} continue
                set well
            }]]
        }
        list [llength $wells] [lsort -unique $sizes] [lsort -unique $homes]
    }
} -result {{9 0.68x0.68 1} {9 3.40x3.40 1}}

# Magic names the model by the emitter area: 0.45 to 0.48 um2 and 11.55 to 11.57 um2
test pnparray-plan-3 {the emitter area lies in the window of its model} -body {
    lmap params [lrange $pnparray_sets 0 1] {
        lassign [lindex [pnparray_boxes [pnparray_plan $params] pdiff] 0] llx lly urx ury
        set area [expr {($urx - $llx) * ($ury - $lly)}]
        expr {($area > 0.45 && $area < 0.48) || ($area > 11.55 && $area < 11.57)}
    }
} -result {1 1}

test pnparray-plan-4 {the n-wells keep the spacing apart and the rule at least} -body {
    lmap params $pnparray_sets {
        set plan [pnparray_plan $params]
        set spacing [dict get [pantile::gen::pnparray_params $params] spacing]
        set wells [pnparray_boxes $plan pnp]
        set close 0
        foreach a $wells {
            foreach b $wells {
                if {$a eq $b} continue
                lassign $a ax0 ay0 ax1 ay1
                lassign $b bx0 by0 bx1 by1
                set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
                if {max($dx, $dy) < min($spacing, 1.27) - 1e-9} {
                    incr close
                }
            }
        }
        set close
    }
} -result {0 0 0 0 0}

test pnparray-plan-5 {the centre emitter alone is on E1} -body {
    set plan [pnparray_plan {}]
    lassign [dict get $plan outline] x0 y0 x1 y1
    list [llength [pnparray_emitters_of $plan E1]] \
        [pnparray_centre [lindex [pnparray_emitters_of $plan E1] 0]] \
        [lindex [dict get $plan devices] 4] \
        [pnparray_centre [lindex [dict get $plan devices] 4]]
} -result {1 {5.935 5.435} {4.710 4.210 7.160 6.660} {5.935 5.435}}

test pnparray-plan-6 {the eight outer emitters are on E8, and E1 and E8 share no metal2} -body {
    lmap params $pnparray_sets {
        set plan [pnparray_plan $params]
        set e1 [pnparray_emitters_of $plan E1]
        set e8 [pnparray_emitters_of $plan E8]
        set centre [pnparray_centre [lindex [dict get $plan devices] 4]]
        list [llength $e8] [llength [lsort -unique [concat $e1 $e8]]] \
            [expr {[pnparray_centre [lindex $e1 0]] eq $centre}]
    }
} -result {{8 9 1} {8 9 1} {8 9 1} {8 9 1} {8 9 1}}

test pnparray-plan-7 {the B lead reaches every base ring on metal1 and no emitter} -body {
    lmap params $pnparray_sets {
        set plan [pnparray_plan $params]
        set metal2 [pnparray_reach [pnparray_boxes $plan metal2] [lrange [dict get $plan pins B] 1 end]]
        set via {}
        foreach box [pnparray_boxes $plan via1] {
            if {[llength [lmap wire $metal2 {
                if {![pnparray_touch $box $wire]} continue
                set wire
            }]] && ![llength [lmap emitter [pnparray_boxes $plan pdiff] {
                if {![pnparray_encloses $emitter $box]} continue
                set emitter
            }]]} {
                lappend via $box
            }
        }
        set metal1 [pnparray_reach [pnparray_boxes $plan metal1] [lindex $via 0]]
        set rings 0
        foreach feature [lrange [dict get $plan features] 0 8] {
            lassign $feature _ _ llx lly urx ury
            set hit 0
            foreach box $metal1 {
                if {[pnparray_encloses [list $llx $lly $urx $ury] $box] && [pnparray_touch $box [list $llx $lly $llx $ury]]} {
                    set hit 1
                }
            }
            incr rings $hit
        }
        set emitters 0
        foreach emitter [pnparray_boxes $plan pdiff] {
            incr emitters [expr {$emitter in $metal1}]
        }
        set collector [lrange [dict get $plan pins C] 1 end]
        list [llength $via] $rings $emitters [expr {$collector in $metal1}]
    }
} -result {{1 9 0 0} {1 9 0 0} {1 9 0 0} {1 9 0 0} {1 9 0 0}}

test pnparray-plan-8 {every via1 outside an emitter is exactly 0.26 um square} -body {
    set wrong {}
    foreach params $pnparray_sets {
        set plan [pnparray_plan $params]
        foreach via [pnparray_boxes $plan via1] {
            set inside 0
            foreach emitter [pnparray_boxes $plan pdiff] {
                incr inside [pnparray_encloses $emitter $via]
            }
            lassign $via llx lly urx ury
            if {!$inside && (abs($urx - $llx - 0.26) > 1e-6 || abs($ury - $lly - 0.26) > 1e-6)} {
                lappend wrong $via
            }
        }
    }
    set wrong
} -result {}

test pnparray-plan-9 {nine n rings, one around each emitter, and one p ring around them all} -body {
    lmap params [lrange $pnparray_sets 0 1] {
        set plan [pnparray_plan $params]
        set features [dict get $plan features]
        set collector [lindex $features end]
        set emitters [pnparray_boxes $plan pdiff]
        set around 0
        foreach feature [lrange $features 0 end-1] emitter $emitters {
            lassign $feature _ type llx lly urx ury width
            if {$type eq "n" && [pnparray_centre [list $llx $lly $urx $ury]] eq [pnparray_centre $emitter]
                    && [pnparray_encloses [lrange $collector 2 5] [list $llx $lly $urx $ury]]} {
                incr around
            }
        }
        list [llength $features] [lrange $collector 0 1] $around
    }
} -result {{10 {ring p} 9} {10 {ring p} 9}}

test pnparray-plan-10 {the base tap keeps the kit's 0.345 um from the emitter} -body {
    lmap params [lrange $pnparray_sets 0 1] {
        set plan [pnparray_plan $params]
        lassign [lindex [dict get $plan features] 0] _ _ llx _ _ _ width
        lassign [lindex [pnparray_boxes $plan pdiff] 0] emitter_llx
        format %.3f [expr {$emitter_llx - $llx - $width}]
    }
} -result {0.345 0.345}

test pnparray-plan-11 {the collector tap keeps 0.13 um from every well} -body {
    lmap params $pnparray_sets {
        set plan [pnparray_plan $params]
        lassign [lindex [dict get $plan features] end] _ _ llx lly urx ury width
        set inner [list [expr {$llx + $width}] [expr {$lly + $width}] [expr {$urx - $width}] [expr {$ury - $width}]]
        set least 1e9
        foreach well [pnparray_boxes $plan pnp] {
            lassign $well x0 y0 x1 y1
            lassign $inner ix0 iy0 ix1 iy1
            set least [expr {min($least, $x0 - $ix0, $y0 - $iy0, $ix1 - $x1, $iy1 - $y1)}]
        }
        format %.3f $least
    }
} -result {0.130 0.130 0.130 0.130 0.130}

test pnparray-plan-12 {the E1, E8 and B leads end outside the collector ring} -body {
    set plan [pnparray_plan {}]
    lassign [lindex [dict get $plan features] end] _ _ llx lly urx ury
    lmap pin {E1 E8 B} {
        lassign [dict get $plan pins $pin] _ x0 y0 x1 y1
        expr {$x1 <= $llx || $x0 >= $urx}
    }
} -result {1 1 1}

test pnparray-plan-13 {the demo outline} -body {
    dict get [pnparray_plan {}] outline
} -result {0.000 0.000 11.870 10.870}

test pnparray-plan-14 {the rings carry the contact pitch} -body {
    list [llength [pnparray_boxes [pnparray_plan {pitch 0.5}] nsc]] \
        [llength [pnparray_boxes [pnparray_plan {pitch 0.36}] nsc]]
} -result {108 144}

rename pantile::gen::pnparray_draw {}
rename pantile::gen::pnparray_draw_magic pantile::gen::pnparray_draw
foreach name {try stop pass plan boxes encloses touch reach emitters_of centre off_grid} {
    rename pnparray_$name {}
}
cleanupTests
