package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# the real draw step needs Magic; this one counts its calls
rename pantile::gen::guardring_draw pantile::gen::guardring_draw_magic
proc pantile::gen::guardring_draw {cell params} {
    incr ::guardring_draws
    return [dict get [pantile::gen::guardring_plan $params] pins]
}

# status, message and the number of draws
proc guardring_try {params} {
    set ::guardring_draws 0
    set failed [catch {pantile::gen::guardring ring $params} message]
    return [list $failed $message $::guardring_draws]
}

# a stop must name the parameter, the value and the bound, and draw nothing
proc guardring_stop {params pattern} {
    lassign [guardring_try $params] failed message draws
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

proc guardring_pass {params} {
    lassign [guardring_try $params] failed message draws
    if {$failed} {
        return "stopped: $message"
    }
    return "drawn $draws"
}

proc guardring_planned {params} {
    pantile::gen::guardring_plan [pantile::gen::guardring_params $params]
}

proc guardring_boxes {plan layer} {
    lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc guardring_off_grid {plan} {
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

proc guardring_area {box} {
    lassign $box llx lly urx ury
    expr {($urx - $llx) * ($ury - $lly)}
}

proc guardring_overlap {a b} {
    lassign $a llx lly urx ury
    lassign $b x0 y0 x1 y1
    expr {max(0.0, min($urx, $x1) - max($llx, $x0)) * max(0.0, min($ury, $y1) - max($lly, $y0))}
}

# a layer covers the ring exactly when its strips lie inside the outer box,
# miss the opening and each other, and add up to the ring's area
proc guardring_gaps {plan layer outer inner} {
    set boxes [guardring_boxes $plan $layer]
    set problems {}
    set total 0.0
    foreach box $boxes {
        if {abs([guardring_overlap $box $outer] - [guardring_area $box]) > 1e-9} {
            lappend problems "outside: $box"
        }
        if {[guardring_overlap $box $inner] > 1e-9} {
            lappend problems "in the opening: $box"
        }
        set total [expr {$total + [guardring_area $box]}]
    }
    for {set i 0} {$i < [llength $boxes]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
            if {[guardring_overlap [lindex $boxes $i] [lindex $boxes $j]] > 1e-9} {
                lappend problems "overlap: [lindex $boxes $i] [lindex $boxes $j]"
            }
        }
    }
    set ring [expr {[guardring_area $outer] - [guardring_area $inner]}]
    if {abs($total - $ring) > 1e-6} {
        lappend problems "covers [format %.4f $total] of [format %.4f $ring] um2"
    }
    return $problems
}

# shortest edge to edge distance between any two cuts of a layer
proc guardring_closest {plan layer} {
    set cuts [guardring_boxes $plan $layer]
    set closest ""
    for {set i 0} {$i < [llength $cuts]} {incr i} {
        lassign [lindex $cuts $i] a b c d
        for {set j [expr {$i + 1}]} {$j < [llength $cuts]} {incr j} {
            lassign [lindex $cuts $j] e f g h
            set dx [expr {max($e - $c, $a - $g, 0.0)}]
            set dy [expr {max($f - $d, $b - $h, 0.0)}]
            set distance [expr {hypot($dx, $dy)}]
            if {$closest eq "" || $distance < $closest} {
                set closest $distance
            }
        }
    }
    format %.3f $closest
}

# cuts that are no 0.17 um square, or that no strip of a ring layer holds by
# 0.04 um across and 0.12 um along
proc guardring_loose_cuts {plan layer} {
    set loose {}
    foreach cut [guardring_boxes $plan $layer] {
        lassign $cut llx lly urx ury
        if {abs($urx - $llx - 0.17) > 1e-9 || abs($ury - $lly - 0.17) > 1e-9} {
            lappend loose "size: $cut"
            continue
        }
        foreach ring_layer [list [lindex [dict get $plan shapes] 0 0] locali metal1] {
            set held 0
            foreach strip [guardring_boxes $plan $ring_layer] {
                lassign $strip x0 y0 x1 y1
                set margin_y [expr {min($lly - $y0, $y1 - $ury)}]
                set margin_x [expr {min($llx - $x0, $x1 - $urx)}]
                if {min($margin_x, $margin_y) > 0.04 - 1e-9 && max($margin_x, $margin_y) > 0.12 - 1e-9} {
                    set held 1
                }
            }
            if {!$held} {
                lappend loose "$ring_layer: $cut"
            }
        }
    }
    return $loose
}

# distances between neighbouring cut centres along the bottom strip
proc guardring_steps {plan} {
    set bottom [lindex [dict get $plan pins] 1]
    lassign $bottom layer llx lly urx ury
    set centres {}
    foreach cut [guardring_boxes $plan mcon] {
        lassign $cut x0 y0 x1 y1
        if {$y0 > $lly && $y1 < $ury} {
            lappend centres [expr {($x0 + $x1) / 2.0}]
        }
    }
    set centres [lsort -real $centres]
    set steps {}
    for {set k 1} {$k < [llength $centres]} {incr k} {
        lappend steps [format %.3f [expr {[lindex $centres $k] - [lindex $centres $k-1]}]]
    }
    return [lsort -unique $steps]
}

set guardring_sets {
    smallest {type p box {0 0 0.5 0.5} width 0.29 pitch 0.36 net VSS}
    well     {type n box {0 0 0.5 0.5} width 0.29 pitch 0.36 net VDD}
    wide     {type n box {0 0 0.5 0.5} width 5.0 pitch 0.36 net VDD}
    odd      {type n box {0.005 -0.005 1.0 0.735} width 0.295 pitch 0.365 net VDD}
    rounding {type p box {-1.3 -0.7 2.345 3.115} width 0.3 pitch 0.36 net VSS}
    sparse   {type p box {0 0 3 2} width 0.29 pitch 10 net VSS}
    demo     {type p box {0 0 1.4 2.4} width 0.29 pitch 0.36 net VSS}
}

test guardring-defaults-1 {every accepted parameter has a default} -body {
    lsort [dict keys [pantile::gen::guardring_defaults]]
} -result {box net pitch type width}

test guardring-defaults-2 {the defaults pass the check and draw once} -body {
    guardring_pass {}
} -result {drawn 1}

test guardring-params-1 {the parameter step returns every value in um on three decimals} -body {
    pantile::gen::guardring_params {box {0 -1 2.5 1} width 0.3 pitch 1}
} -result {type p box {0.000 -1.000 2.500 1.000} width 0.300 pitch 1.000 net VSS}

test guardring-entry-1 {the entry point returns the cell and the pin on the bottom strip} -body {
    set ::guardring_draws 0
    list [pantile::gen::guardring ring {box {0 0 1 1}}] $::guardring_draws
} -result {{ring {VSS {metal1 -0.290 -0.290 1.290 0.000}}} 1}

test guardring-entry-2 {a cell name that is no identifier stops} -body {
    set ::guardring_draws 0
    list [catch {pantile::gen::guardring {bad cell} {}} message] $::guardring_draws $message
} -result {1 0 {guardring: cell name 'bad cell' is not a plain identifier}}

# type
test guardring-type-1 {type n passes} -body {
    guardring_pass {type n net VDD}
} -result {drawn 1}

test guardring-type-2 {an upper case type stops} -body {
    guardring_stop {type P} {guardring: type = 'P' is not one of p, n}
} -result stopped

test guardring-type-3 {a type of no kit stops} -body {
    guardring_stop {type nokit} {guardring: type = 'nokit' is not one of p, n}
} -result stopped

test guardring-type-4 {an empty type is missing} -body {
    guardring_stop {type {}} {guardring: parameter type is missing}
} -result stopped

# box
test guardring-box-1 {the smallest opening passes} -body {
    guardring_pass {box {0 0 0.5 0.5}}
} -result {drawn 1}

test guardring-box-2 {an opening a step narrower than the smallest stops} -body {
    guardring_stop {box {0 0 0.495 0.5}} {guardring: box width = 0.495 um is below the minimum 0.5 um}
} -result stopped

test guardring-box-3 {an opening a step lower than the smallest stops} -body {
    guardring_stop {box {0 0 0.5 0.495}} {guardring: box height = 0.495 um is below the minimum 0.5 um}
} -result stopped

test guardring-box-4 {the largest opening passes} -body {
    guardring_pass {box {-500 0 500 1000} pitch 10}
} -result {drawn 1}

test guardring-box-5 {an opening a step wider than the largest stops} -body {
    guardring_stop {box {-500 0 500.005 1} pitch 10} {guardring: box width = 1000.005 um is above the maximum 1000.0 um}
} -result stopped

test guardring-box-6 {an opening a step taller than the largest stops} -body {
    guardring_stop {box {0 -500.005 1 500} pitch 10} {guardring: box height = 1000.005 um is above the maximum 1000.0 um}
} -result stopped

test guardring-box-7 {a box drawn right to left stops} -body {
    guardring_stop {box {2 0 0 2}} {guardring: box width = -2.000 um is below the minimum 0.5 um}
} -result stopped

test guardring-box-8 {coordinates at the outer bounds pass} -body {
    list [guardring_pass {box {-100000 0 -99999 1}}] [guardring_pass {box {0 99999 1 100000}}]
} -result {{drawn 1} {drawn 1}}

test guardring-box-9 {a coordinate a step beyond the lower bound stops} -body {
    guardring_stop {box {-100000.005 0 -99999.5 1}} {guardring: box.llx = -100000.005 um is below the minimum -1e5 um}
} -result stopped

test guardring-box-10 {a coordinate a step beyond the upper bound stops} -body {
    guardring_stop {box {0 99999.5 1 100000.005}} {guardring: box.ury = 100000.005 um is above the maximum 1e5 um}
} -result stopped

test guardring-box-11 {a coordinate off the grid stops} -body {
    guardring_stop {box {0 0 1.0025 1}} {guardring: box.urx = 1.0025 um is off the 0.005 um grid}
} -result stopped

test guardring-box-12 {three coordinates stop} -body {
    guardring_stop {box {0 0 1}} {guardring: box = '0 0 1' is not four coordinates llx lly urx ury in um}
} -result stopped

test guardring-box-13 {five coordinates stop} -body {
    guardring_stop {box {0 0 1 1 1}} {guardring: box = '0 0 1 1 1' is not four coordinates*}
} -result stopped

test guardring-box-14 {a box that is no list stops} -body {
    guardring_stop [list box "\{0 0 1 1"] {guardring: box = '\{0 0 1 1' is not four coordinates*}
} -result stopped

test guardring-box-15 {a garbled coordinate stops} -body {
    guardring_stop {box {0 0 1.0q 1}} {guardring: box.urx = '1.0q' is not a number}
} -result stopped

test guardring-box-16 {NaN is no coordinate} -body {
    guardring_stop {box {0 NaN 1 1}} {guardring: box.lly = 'NaN' is not a number}
} -result stopped

test guardring-box-17 {an infinite coordinate stops at the bound} -body {
    guardring_stop {box {-Inf 0 1 1}} {guardring: box.llx = -Inf um is below the minimum -1e5 um}
} -result stopped

test guardring-box-18 {a nested list as a coordinate stops} -body {
    guardring_stop {box {{0 0} 0 1 1}} {guardring: box.llx = '0 0' is not a number}
} -result stopped

test guardring-box-19 {an empty box is missing} -body {
    guardring_stop {box {}} {guardring: parameter box is missing}
} -result stopped

# width
test guardring-width-1 {the narrowest ring passes} -body {
    guardring_pass {width 0.29}
} -result {drawn 1}

test guardring-width-2 {a ring a step narrower than the narrowest stops} -body {
    guardring_stop {width 0.285} {guardring: width = 0.285 um is below the minimum 0.29 um}
} -result stopped

test guardring-width-3 {the widest ring passes} -body {
    guardring_pass {width 5.0}
} -result {drawn 1}

test guardring-width-4 {a ring a step wider than the widest stops} -body {
    guardring_stop {width 5.005} {guardring: width = 5.005 um is above the maximum 5.0 um}
} -result stopped

test guardring-width-5 {a width off the grid stops} -body {
    guardring_stop {width 0.2925} {guardring: width = 0.2925 um is off the 0.005 um grid}
} -result stopped

test guardring-width-6 {a garbled width stops} -body {
    guardring_stop {width wide} {guardring: width = 'wide' is not a number}
} -result stopped

test guardring-width-7 {NaN is no width} -body {
    guardring_stop {width NaN} {guardring: width = 'NaN' is not a number}
} -result stopped

test guardring-width-8 {an empty width is missing} -body {
    guardring_stop {width {}} {guardring: parameter width is missing}
} -result stopped

# pitch
test guardring-pitch-1 {the smallest pitch passes} -body {
    guardring_pass {pitch 0.36}
} -result {drawn 1}

test guardring-pitch-2 {a pitch a step under the smallest stops} -body {
    guardring_stop {pitch 0.355} {guardring: pitch = 0.355 um is below the minimum 0.36 um}
} -result stopped

test guardring-pitch-3 {the largest pitch passes} -body {
    guardring_pass {pitch 10}
} -result {drawn 1}

test guardring-pitch-4 {a pitch a step over the largest stops} -body {
    guardring_stop {pitch 10.005} {guardring: pitch = 10.005 um is above the maximum 10.0 um}
} -result stopped

test guardring-pitch-5 {a pitch off the grid stops} -body {
    guardring_stop {pitch 0.3625} {guardring: pitch = 0.3625 um is off the 0.005 um grid}
} -result stopped

test guardring-pitch-6 {a garbled pitch stops} -body {
    guardring_stop {pitch 0,5} {guardring: pitch = '0,5' is not a number}
} -result stopped

test guardring-pitch-7 {NaN is no pitch} -body {
    guardring_stop {pitch NaN} {guardring: pitch = 'NaN' is not a number}
} -result stopped

test guardring-pitch-8 {an infinite pitch stops at the bound} -body {
    guardring_stop {pitch Inf} {guardring: pitch = Inf um is above the maximum 10.0 um}
} -result stopped

# net
test guardring-net-1 {a net with a digit and an underscore passes} -body {
    guardring_pass {net VSS_1}
} -result {drawn 1}

test guardring-net-2 {a net with a space stops} -body {
    guardring_stop {net {V SS}} {guardring: net = 'V SS' is not a plain identifier}
} -result stopped

test guardring-net-3 {a net that starts with a digit stops} -body {
    guardring_stop {net 1VSS} {guardring: net = '1VSS' is not a plain identifier}
} -result stopped

test guardring-net-4 {an empty net is missing} -body {
    guardring_stop {net {}} {guardring: parameter net is missing}
} -result stopped

# keys
test guardring-input-1 {an unknown parameter stops} -body {
    guardring_stop {contacts 4} {guardring: unknown parameter 'contacts' (accepted: type, box, width, pitch, net)}
} -result stopped

test guardring-input-2 {parameters that are no dictionary stop} -body {
    guardring_stop {type p box} {guardring: parameters must be a dictionary of name and value, got 'type p box'}
} -result stopped

test guardring-check-1 {the check alone wants every parameter} -body {
    list [catch {pantile::gen::guardring_check {type p box {0 0 1 1} width 0.29 pitch 0.5}} message] $message
} -result {1 {guardring: parameter net is missing}}

test guardring-check-2 {the check alone refuses an unknown parameter} -body {
    set params [dict set [pantile::gen::guardring_defaults] colour red]
    list [catch {pantile::gen::guardring_check $params} message] $message
} -result {1 {guardring: unknown parameter 'colour' (accepted: type, box, width, pitch, net)}}

test guardring-plan-1 {the plan checks values that no parameter step has seen} -body {
    list [catch {pantile::gen::guardring_plan {type p box {0 0 0.3 1} width 0.29 pitch 0.36 net VSS}} message] $message
} -result {1 {guardring: box width = 0.300 um is below the minimum 0.5 um}}

test guardring-plan-2 {the plan wants every parameter} -body {
    list [catch {pantile::gen::guardring_plan {type p box {0 0 1 1}}} message] $message
} -result {1 {guardring: parameter width is missing}}

# plan geometry
test guardring-grid-1 {every shape and pin of every set is on the grid} -body {
    lmap {name params} $guardring_sets {
        set off [guardring_off_grid [guardring_planned $params]]
        if {$off eq {}} continue
        list $name $off
    }
} -result {}

test guardring-closed-1 {tap, li and metal1 each cover the whole ring of every set and nothing else} -body {
    lmap {name params} $guardring_sets {
        set plan [guardring_planned $params]
        set checked [pantile::gen::guardring_params $params]
        set width [dict get $checked width]
        lassign [dict get $checked box] llx lly urx ury
        set outer [list [expr {$llx - $width}] [expr {$lly - $width}] [expr {$urx + $width}] [expr {$ury + $width}]]
        set tap [expr {[dict get $checked type] eq "p" ? "psd" : "nsd"}]
        set problems {}
        foreach layer [list $tap locali metal1] {
            foreach problem [guardring_gaps $plan $layer $outer [dict get $checked box]] {
                lappend problems "$layer $problem"
            }
        }
        if {$problems eq {}} continue
        list $name $problems
    }
} -result {}

test guardring-closed-2 {a strip taken out of the plan leaves a gap that the check sees} -body {
    set plan [guardring_planned [dict get $guardring_sets demo]]
    set shapes [dict get $plan shapes]
    set index [lsearch -exact -index 0 $shapes metal1]
    dict set plan shapes [lreplace $shapes $index $index]
    guardring_gaps $plan metal1 {-0.29 -0.29 1.69 2.69} {0 0 1.4 2.4}
} -result {{covers 1.9662 of 2.5404 um2}}

test guardring-cuts-1 {cut count of the smallest ring: two on each long strip, none on the sides} -body {
    dict get [guardring_planned [dict get $guardring_sets smallest]] contacts
} -result 4

test guardring-cuts-2 {cut count of the demo p ring at the smallest pitch} -body {
    dict get [guardring_planned [dict get $guardring_sets demo]] contacts
} -result 20

test guardring-cuts-3 {one cut in the middle of each strip at the largest pitch} -body {
    set plan [guardring_planned [dict get $guardring_sets sparse]]
    list [dict get $plan contacts] [guardring_boxes $plan mcon]
} -result {4 {{1.415 -0.230 1.585 -0.060} {1.415 2.060 1.585 2.230} {-0.230 0.915 -0.060 1.085} {3.060 0.915 3.230 1.085}}}

test guardring-cuts-4 {cut counts over boxes and pitches} -body {
    lmap {box pitch} {
        {0 0 2 2} 0.5
        {0 0 2 2} 0.36
        {0 0 2 2} 1.0
        {0 0 10 1} 0.5
        {0 0 0.55 0.55} 0.36
    } {
        dict get [guardring_planned [list box $box pitch $pitch]] contacts
    }
} -result {16 22 10 44 6}

test guardring-cuts-5 {every licon has an mcon on it, and the count is the plan's} -body {
    lmap {name params} $guardring_sets {
        set plan [guardring_planned $params]
        set tap [expr {[dict get $params type] eq "p" ? "psc" : "nsc"}]
        set licons [lsort [guardring_boxes $plan $tap]]
        set mcons [lsort [guardring_boxes $plan mcon]]
        if {$licons eq $mcons && [llength $mcons] == [dict get $plan contacts]} continue
        list $name [llength $licons] [llength $mcons] [dict get $plan contacts]
    }
} -result {}

test guardring-cuts-6 {no two cuts of any set are closer than 0.19 um} -body {
    lmap {name params} $guardring_sets {
        set closest [guardring_closest [guardring_planned $params] mcon]
        if {$closest eq "" || $closest >= 0.19} continue
        list $name $closest
    }
} -result {}

test guardring-cuts-7 {the smallest pitch leaves exactly the cut space where centres fall between grid steps} -body {
    guardring_closest [guardring_planned [dict get $guardring_sets rounding]] mcon
} -result 0.190

test guardring-cuts-8 {neighbouring cuts along a strip are exactly one pitch apart} -body {
    list [guardring_steps [guardring_planned [dict get $guardring_sets rounding]]] \
        [guardring_steps [guardring_planned [dict get $guardring_sets odd]]]
} -result {0.360 0.365}

test guardring-cuts-9 {every cut is a 0.17 um square inside the tap, li and metal1} -body {
    lmap {name params} $guardring_sets {
        set plan [guardring_planned $params]
        set loose [guardring_loose_cuts $plan mcon]
        if {$loose eq {}} continue
        list $name $loose
    }
} -result {}

test guardring-cuts-10 {a strip one cut and two cut spaces long holds one cut in its middle} -body {
    list [pantile::gen::guardring_cuts 0 0.55 0.36] [pantile::gen::guardring_cuts 0 0.545 0.36]
} -result {0.275 {}}

test guardring-cuts-11 {centres that would fall between grid steps are moved down together} -body {
    pantile::gen::guardring_cuts 0 1.105 0.36
} -result {0.370 0.730}

test guardring-well-1 {an n ring has an n-well 0.18 um past its outer edge, which is the outline} -body {
    set plan [guardring_planned [dict get $guardring_sets well]]
    list [guardring_boxes $plan nwell] [dict get $plan outline] [llength [guardring_boxes $plan nsd]] \
        [llength [guardring_boxes $plan psd]]
} -result {{{-0.470 -0.470 0.970 0.970}} {-0.470 -0.470 0.970 0.970} 4 0}

test guardring-well-2 {a p ring has no n-well, and its outline is the tap} -body {
    set plan [guardring_planned [dict get $guardring_sets smallest]]
    list [guardring_boxes $plan nwell] [dict get $plan outline] [llength [guardring_boxes $plan psd]] \
        [llength [guardring_boxes $plan nsd]]
} -result {{} {-0.290 -0.290 0.790 0.790} 4 0}

test guardring-well-3 {the n-well of the widest ring} -body {
    guardring_boxes [guardring_planned [dict get $guardring_sets wide]] nwell
} -result {{-5.180 -5.180 5.680 5.680}}

test guardring-pin-1 {a p ring's pin is the whole bottom strip on metal1, used as ground} -body {
    set plan [guardring_planned [dict get $guardring_sets demo]]
    list [dict get $plan pins] [dict get $plan uses]
} -result {{VSS {metal1 -0.290 -0.290 1.690 0.000}} {VSS ground}}

test guardring-pin-2 {an n ring's pin is the whole bottom strip on metal1, used as power} -body {
    set plan [guardring_planned [dict get $guardring_sets odd]]
    list [dict get $plan pins] [dict get $plan uses]
} -result {{VDD {metal1 -0.290 -0.300 1.295 -0.005}} {VDD power}}

test guardring-pin-3 {the pin is one of the ring's metal1 strips} -body {
    set plan [guardring_planned [dict get $guardring_sets rounding]]
    expr {[lrange [dict get $plan pins VSS] 1 end] in [guardring_boxes $plan metal1]}
} -result 1

test guardring-feature-1 {the ring feature is the drawn outer box, width and contact pitch} -body {
    lmap {name params} $guardring_sets {
        set plan [guardring_planned $params]
        set tap [expr {[dict get $params type] eq "p" ? "psd" : "nsd"}]
        set boxes [guardring_boxes $plan $tap]
        set outer [list [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]] \
            [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]] \
            [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]] \
            [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]]
        set wanted [list ring [dict get $params type] {*}[lmap value $outer {format %.3f $value}] \
            [format %.3f [dict get $params width]] [format %.3f [dict get $params pitch]]]
        if {[dict get $plan features] eq [list $wanted]} continue
        list $name [dict get $plan features] $wanted
    }
} -result {}

test guardring-feature-2 {the demo ring feature} -body {
    dict get [guardring_planned [dict get $guardring_sets demo]] features
} -result {{ring p -0.290 -0.290 1.690 2.690 0.290 0.360}}

rename pantile::gen::guardring_draw {}
rename pantile::gen::guardring_draw_magic pantile::gen::guardring_draw
foreach name {guardring_try guardring_stop guardring_pass guardring_planned guardring_boxes
        guardring_off_grid guardring_area guardring_overlap guardring_gaps guardring_closest
        guardring_loose_cuts guardring_steps} {
    rename $name {}
}
unset guardring_sets
cleanupTests
