package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# stand-in for the Magic drawing step, recording each call
rename pantile::gen::ccpair_draw pantile::gen::ccpair_draw_magic
proc pantile::gen::ccpair_draw {cell params} {
    lappend ::ccpair_draws [list $cell $params]
    return [list $cell {}]
}

proc ccpair_try {params} {
    set ::ccpair_draws {}
    set failed [catch {pantile::gen::ccpair test_cell $params} message]
    return [list $failed [llength $::ccpair_draws] $message]
}

# a stop must name the parameter, the value and the bound, and draw nothing
proc ccpair_stop {params pattern} {
    lassign [ccpair_try $params] failed draws message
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

proc ccpair_pass {params} {
    lassign [ccpair_try $params] failed draws message
    if {$failed} {
        return "stopped: $message"
    }
    return "drawn $draws"
}

proc ccpair_plan_of {params} {
    pantile::gen::ccpair_plan [pantile::gen::ccpair_params $params]
}

proc ccpair_boxes {plan layer} {
    lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc ccpair_encloses {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner llx lly urx ury
    expr {$x0 <= $llx + 1e-9 && $y0 <= $lly + 1e-9 && $x1 >= $urx - 1e-9 && $y1 >= $ury - 1e-9}
}

proc ccpair_off_grid {plan} {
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

# boxes of one layer reached from each pin through overlapping or touching
# boxes; corner contact counts, to err on the side of a short
proc ccpair_groups {plan layer pins} {
    set boxes [ccpair_boxes $plan $layer]
    set groups [dict create]
    foreach pin $pins {
        set reached {}
        set pending [list [lrange [dict get $plan pins $pin] 1 end]]
        while {[llength $pending]} {
            set pending [lassign $pending current]
            lassign $current x0 y0 x1 y1
            set index 0
            foreach box $boxes {
                if {$index ni $reached} {
                    lassign $box llx lly urx ury
                    if {$llx <= $x1 && $x0 <= $urx && $lly <= $y1 && $y0 <= $ury} {
                        lappend reached $index
                        lappend pending $box
                    }
                }
                incr index
            }
        }
        dict set groups $pin $reached
    }
    return $groups
}

# pins whose groups share a box, as pairs
proc ccpair_shorts {plan layer pins} {
    set groups [ccpair_groups $plan $layer $pins]
    set shorts {}
    foreach first $pins {
        foreach second $pins {
            if {[string compare $first $second] >= 0} continue
            foreach index [dict get $groups $first] {
                if {$index in [dict get $groups $second]} {
                    lappend shorts [list $first $second]
                    break
                }
            }
        }
    }
    return $shorts
}

# every legal fingers and rows pair, and the refused ones
proc ccpair_combinations {} {
    set good {}
    set refused {}
    for {set fingers 2} {$fingers <= 64} {incr fingers} {
        for {set rows 1} {$rows <= 8} {incr rows} {
            if {[catch {pantile::gen::ccpair_pattern_check $fingers $rows}]} {
                lappend refused [list $fingers $rows]
            } else {
                lappend good [list $fingers $rows]
            }
        }
    }
    return [list $good $refused]
}

test ccpair-defaults-1 {every accepted parameter has a default} -body {
    lsort [dict keys [pantile::gen::ccpair_defaults]]
} -result {device dummies fingers l rows tap_width w}

test ccpair-defaults-2 {the defaults pass the check} -body {
    ccpair_pass {}
} -result {drawn 1}

test ccpair-params-1 {the checked values are drawn once, in a fixed form} -body {
    ccpair_try {w 1 l 0.5 fingers 4 rows 2}
    set ::ccpair_draws
} -result {{test_cell {device nfet_01v8 w 1.000 l 0.500 fingers 4 rows 2 dummies 1 tap_width 0.290}}}

test ccpair-device-1 {pfet_01v8 is accepted} -body {
    ccpair_pass {device pfet_01v8}
} -result {drawn 1}

test ccpair-device-2 {a device of no kit stops} -body {
    ccpair_stop {device nokit_fet} {*device = 'nokit_fet' is not one of nfet_01v8, pfet_01v8*}
} -result stopped

test ccpair-w-1 {w at the model minimum passes} -body {
    ccpair_pass {w 0.42}
} -result {drawn 1}

test ccpair-w-2 {w one grid step under the model minimum stops} -body {
    ccpair_stop {w 0.415} {ccpair: w = 0.415 um is below the model minimum 0.42 um}
} -result stopped

test ccpair-w-3 {a pfet under the model minimum stops too} -body {
    ccpair_stop {device pfet_01v8 w 0.415} {ccpair: w = 0.415 um is below the model minimum 0.42 um}
} -result stopped

test ccpair-w-4 {w at its maximum passes} -body {
    ccpair_pass {w 10.0}
} -result {drawn 1}

test ccpair-w-5 {w one grid step over its maximum stops} -body {
    ccpair_stop {w 10.005} {ccpair: w = 10.005 um is above the maximum 10.0 um}
} -result stopped

test ccpair-w-6 {a width off the grid stops} -body {
    ccpair_stop {w 0.843} {ccpair: w = 0.843 um is off the 0.005 um grid}
} -result stopped

test ccpair-w-7 {an odd grid step is a legal width} -body {
    ccpair_pass {w 0.845}
} -result {drawn 1}

test ccpair-w-8 {a garbled width stops} -body {
    ccpair_stop {w 1.0u} {ccpair: w = '1.0u' is not a number}
} -result stopped

test ccpair-w-9 {NaN is no width} -body {
    ccpair_stop {w NaN} {ccpair: w = 'NaN' is not a number}
} -result stopped

test ccpair-w-10 {an infinite width stops at the maximum} -body {
    ccpair_stop {w Inf} {ccpair: w = Inf um is above the maximum 10.0 um}
} -result stopped

test ccpair-w-11 {an empty width is missing} -body {
    ccpair_stop {w {}} {ccpair: parameter w is missing}
} -result stopped

test ccpair-w-12 {a width that is a list stops} -body {
    ccpair_stop {w {1.0 2.0}} {ccpair: w = '1.0 2.0' is not a number}
} -result stopped

test ccpair-l-1 {l at the kit minimum passes} -body {
    ccpair_pass {l 0.15}
} -result {drawn 1}

test ccpair-l-2 {l one grid step under the kit minimum stops} -body {
    ccpair_stop {l 0.145} {ccpair: l = 0.145 um is below the kit minimum 0.15 um}
} -result stopped

test ccpair-l-3 {l at its maximum passes} -body {
    ccpair_pass {l 4.0}
} -result {drawn 1}

test ccpair-l-4 {l one grid step over its maximum stops} -body {
    ccpair_stop {l 4.005} {ccpair: l = 4.005 um is above the kit maximum 4.0 um}
} -result stopped

test ccpair-l-5 {a length off the grid stops} -body {
    ccpair_stop {l 0.152} {ccpair: l = 0.152 um is off the 0.005 um grid}
} -result stopped

test ccpair-l-6 {a garbled length stops} -body {
    ccpair_stop {l long} {ccpair: l = 'long' is not a number}
} -result stopped

test ccpair-l-7 {a negative length stops} -body {
    ccpair_stop {l -0.5} {ccpair: l = -0.5 um is below the kit minimum 0.15 um}
} -result stopped

test ccpair-fingers-1 {the fewest fingers in one row, ABBA, pass} -body {
    ccpair_pass {fingers 4 rows 1}
} -result {drawn 1}

test ccpair-fingers-2 {the most fingers pass} -body {
    ccpair_pass {fingers 64 rows 2 l 0.15}
} -result {drawn 1}

test ccpair-fingers-3 {one pair over the most fingers stops} -body {
    ccpair_stop {fingers 66 rows 2 l 0.15} {ccpair: fingers = 66 is above the maximum 64}
} -result stopped

test ccpair-fingers-4 {no finger stops} -body {
    ccpair_stop {fingers 0} {ccpair: fingers = 0 is below the minimum 4}
} -result stopped

test ccpair-fingers-5 {a fraction of a finger stops} -body {
    ccpair_stop {fingers 4.5} {ccpair: fingers = '4.5' is not a whole number}
} -result stopped

test ccpair-fingers-6 {a garbled finger count stops} -body {
    ccpair_stop {fingers four} {ccpair: fingers = 'four' is not a whole number}
} -result stopped

test ccpair-rows-1 {one row passes} -body {
    ccpair_pass {fingers 8 rows 1}
} -result {drawn 1}

test ccpair-rows-2 {no row stops} -body {
    ccpair_stop {rows 0} {ccpair: rows = 0 is below the minimum 1}
} -result stopped

test ccpair-rows-3 {the most rows pass} -body {
    ccpair_pass {fingers 16 rows 8}
} -result {drawn 1}

test ccpair-rows-4 {one row over the most stops} -body {
    ccpair_stop {fingers 36 rows 9} {ccpair: rows = 9 is above the maximum 8}
} -result stopped

test ccpair-rows-5 {a garbled row count stops} -body {
    ccpair_stop {rows 2.0} {ccpair: rows = '2.0' is not a whole number}
} -result stopped

test ccpair-dummies-1 {one dummy at each end passes} -body {
    ccpair_pass {dummies 1}
} -result {drawn 1}

test ccpair-dummies-2 {no dummy stops} -body {
    ccpair_stop {dummies 0} {ccpair: dummies = 0 is below the minimum 1}
} -result stopped

test ccpair-dummies-3 {the most dummies pass} -body {
    ccpair_pass {dummies 4}
} -result {drawn 1}

test ccpair-dummies-4 {one dummy over the most stops} -body {
    ccpair_stop {dummies 5} {ccpair: dummies = 5 is above the maximum 4}
} -result stopped

test ccpair-dummies-5 {a garbled dummy count stops} -body {
    ccpair_stop {dummies one} {ccpair: dummies = 'one' is not a whole number}
} -result stopped

test ccpair-tap-1 {the narrowest tap passes} -body {
    ccpair_pass {tap_width 0.29}
} -result {drawn 1}

test ccpair-tap-2 {a tap one grid step under the narrowest stops} -body {
    ccpair_stop {tap_width 0.285} {ccpair: tap_width = 0.285 um is below the minimum 0.29 um}
} -result stopped

test ccpair-tap-3 {the widest tap passes} -body {
    ccpair_pass {tap_width 1.0}
} -result {drawn 1}

test ccpair-tap-4 {a tap one grid step over the widest stops} -body {
    ccpair_stop {tap_width 1.005} {ccpair: tap_width = 1.005 um is above the maximum 1.0 um}
} -result stopped

test ccpair-tap-5 {a tap off the grid stops} -body {
    ccpair_stop {tap_width 0.292} {ccpair: tap_width = 0.292 um is off the 0.005 um grid}
} -result stopped

test ccpair-tap-6 {NaN is no tap width} -body {
    ccpair_stop {tap_width NaN} {ccpair: tap_width = 'NaN' is not a number}
} -result stopped

# fingers and rows that cannot be common-centroid
test ccpair-centroid-1 {an odd finger count stops and says why} -body {
    ccpair_stop {fingers 5 rows 1} {ccpair: fingers = 5 is odd, but the fingers of each device come in pairs around a shared drain}
} -result stopped

test ccpair-centroid-2 {pairs that do not split over the rows stop} -body {
    ccpair_stop {fingers 6 rows 2} {ccpair: fingers = 6 makes 3 finger pairs of each device, which do not split evenly over rows = 2}
} -result stopped

test ccpair-centroid-3 {one pair of each device in one row cannot balance} -body {
    list [catch {pantile::gen::ccpair_pattern_check 2 1} message] $message
} -result {1 {ccpair: fingers = 2 over rows = 1 puts 1 finger pair(s) of each device in a row; with an odd row count every row must be common-centroid alone, which needs an even number of pairs a row}}

test ccpair-centroid-4 {one pair a row over three rows cannot balance} -body {
    ccpair_stop {fingers 6 rows 3} {*fingers = 6 over rows = 3 puts 1 finger pair(s)*odd row count*}
} -result stopped

test ccpair-centroid-5 {three pairs a row balance over two rows} -body {
    ccpair_pass {fingers 12 rows 2}
} -result {drawn 1}

test ccpair-centroid-6 {two pairs a row balance over three rows} -body {
    ccpair_pass {fingers 12 rows 3}
} -result {drawn 1}

test ccpair-centroid-7 {one finger of each device a row stops} -body {
    list [catch {pantile::gen::ccpair_pattern_check 2 2} message] $message
} -result {1 {ccpair: fingers = 2 makes 1 finger pairs of each device, which do not split evenly over rows = 2}}

test ccpair-centroid-9 {two fingers fit no row count, so they stop at the range} -body {
    list [ccpair_stop {fingers 2 rows 1} {ccpair: fingers = 2 is below the minimum 4}] \
        [ccpair_stop {fingers 2 rows 2} {ccpair: fingers = 2 is below the minimum 4}]
} -result {stopped stopped}

test ccpair-centroid-10 {four fingers balance over one row and over two} -body {
    list [ccpair_pass {fingers 4 rows 1}] [ccpair_pass {fingers 4 rows 2}]
} -result {{drawn 1} {drawn 1}}

test ccpair-centroid-8 {the check alone names the reason} -body {
    list [catch {pantile::gen::ccpair_pattern_check 10 1} message] $message
} -result {1 {ccpair: fingers = 10 over rows = 1 puts 5 finger pair(s) of each device in a row; with an odd row count every row must be common-centroid alone, which needs an even number of pairs a row}}

# latch-up: a w 10 um, four-row pair grows past the ring's reach with l
test ccpair-latchup-1 {rows just within 15 um of the ring's contacts pass} -body {
    ccpair_pass {w 10 l 2.36 fingers 16 rows 4}
} -result {drawn 1}

test ccpair-latchup-2 {rows one grid step longer stop} -body {
    ccpair_stop {w 10 l 2.365 fingers 16 rows 4} {ccpair: row 2 would have diffusion more than 15.0 um from the tap ring's contacts (LU.2) in a 29.720 x 48.700 um opening*}
} -result stopped

test ccpair-latchup-3 {a wider tap puts its contacts further out} -body {
    list [ccpair_pass {w 10 l 2.29 fingers 16 rows 4 tap_width 1.0}] \
        [ccpair_stop {w 10 l 2.295 fingers 16 rows 4 tap_width 1.0} {*row 2 would have diffusion*}]
} -result {{drawn 1} stopped}

test ccpair-latchup-4 {a pfet names the n-tap rule} -body {
    ccpair_stop {device pfet_01v8 w 10 l 2.365 fingers 16 rows 4} {*tap ring's contacts (LU.3)*}
} -result stopped

test ccpair-latchup-5 {one long row keeps within reach across its height} -body {
    ccpair_pass {w 10 l 4.0 fingers 64 rows 2}
} -result {drawn 1}

# input
test ccpair-input-1 {an unknown parameter stops} -body {
    ccpair_stop {nf 4} {ccpair: unknown parameter 'nf' (accepted: device, w, l, fingers, rows, dummies, tap_width)}
} -result stopped

test ccpair-input-2 {parameters that are no dictionary stop} -body {
    ccpair_stop {w 1.0 l} {ccpair: parameters must be a dictionary*}
} -result stopped

test ccpair-input-3 {a cell name that is no identifier stops} -body {
    set ::ccpair_draws {}
    list [catch {pantile::gen::ccpair {bad cell} {}} message] [llength $::ccpair_draws] $message
} -result {1 0 {ccpair: cell name 'bad cell' is not a plain identifier}}

test ccpair-input-4 {an empty finger count is missing} -body {
    ccpair_stop {fingers {}} {ccpair: parameter fingers is missing}
} -result stopped

test ccpair-check-1 {the check alone wants every parameter} -body {
    list [catch {pantile::gen::ccpair_check {device nfet_01v8 w 1.0}} message] $message
} -result {1 {ccpair: parameter l is missing}}

test ccpair-check-2 {the check alone refuses an unknown parameter} -body {
    set params [dict set [pantile::gen::ccpair_defaults] colour red]
    list [catch {pantile::gen::ccpair_check $params} message] $message
} -result {1 {ccpair: unknown parameter 'colour' (accepted: device, w, l, fingers, rows, dummies, tap_width)}}

test ccpair-check-3 {the parameter step alone stops a bad value} -body {
    list [catch {pantile::gen::ccpair_params {w 0.41}} message] $message
} -result {1 {ccpair: w = 0.41 um is below the model minimum 0.42 um}}

# pattern and centroids
test ccpair-pattern-1 {the demo is AB over BA in finger pairs, a dummy at each end} -body {
    pantile::gen::ccpair_pattern [pantile::gen::ccpair_params {fingers 4 rows 2}]
} -result {{D A A B B D} {D B B A A D}}

test ccpair-pattern-2 {one row is ABBA in finger pairs} -body {
    pantile::gen::ccpair_pattern [pantile::gen::ccpair_params {fingers 4 rows 1 dummies 2}]
} -result {{D D A A B B B B A A D D}}

test ccpair-pattern-3 {an odd pair count a row alternates, mirrored in the next row} -body {
    pantile::gen::ccpair_pattern [pantile::gen::ccpair_params {fingers 12 rows 2}]
} -result {{D A A B B A A B B A A B B D} {D B B A A B B A A B B A A D}}

test ccpair-pattern-4 {three rows of ABBA and BAAB} -body {
    pantile::gen::ccpair_pattern [pantile::gen::ccpair_params {fingers 12 rows 3}]
} -result {{D A A B B B B A A D} {D B B A A A A B B D} {D A A B B B B A A D}}

test ccpair-centroids-1 {centroids of an unbalanced row differ} -body {
    pantile::gen::ccpair_centroids {{A A B B}}
} -result {A {0.5 0.0} B {2.5 0.0}}

test ccpair-centroids-2 {dummies do not count, the pitch scales and rows sit at their heights} -body {
    pantile::gen::ccpair_centroids {{D A A B B D} {D B B A A D}} 0.5 {0.0 2.0}
} -result {A {1.25 1.0} B {1.25 1.0}}

test ccpair-centroids-3 {a row of A over a row of B differs in y alone} -body {
    pantile::gen::ccpair_centroids {{B B} {A A}}
} -result {A {0.5 1.0} B {0.5 0.0}}

test ccpair-centroids-4 {every accepted fingers and rows pair is common-centroid} -body {
    lassign [ccpair_combinations] good refused
    set wrong {}
    foreach combination $good {
        lassign $combination fingers rows
        set pattern [pantile::gen::ccpair_pattern [dict create fingers $fingers rows $rows dummies 1]]
        lassign [pantile::gen::ccpair_centroids $pattern] _ a _ b
        if {abs([lindex $a 0] - [lindex $b 0]) > 1e-9 || abs([lindex $a 1] - [lindex $b 1]) > 1e-9} {
            lappend wrong $combination
        }
    }
    list [llength $good] $wrong
} -result {59 {}}

test ccpair-centroids-5 {every accepted pattern has fingers of each device in equal count in every row} -body {
    lassign [ccpair_combinations] good refused
    set wrong {}
    foreach combination $good {
        lassign $combination fingers rows
        foreach row [pantile::gen::ccpair_pattern [dict create fingers $fingers rows $rows dummies 1]] {
            set a [llength [lsearch -all $row A]]
            set b [llength [lsearch -all $row B]]
            if {$a != $b || $a * $rows != $fingers} {
                lappend wrong $combination
                break
            }
        }
    }
    set wrong
} -result {}

# a refused pair has an odd finger count, or pairs that no row count splits
# evenly, or an odd number of pairs in each of an odd number of rows; in
# the last case the finger positions of either device add up to a half
# integer, so no order can balance
test ccpair-centroids-6 {every refused fingers and rows pair is one that cannot balance} -body {
    lassign [ccpair_combinations] good refused
    set wrong {}
    foreach combination $refused {
        lassign $combination fingers rows
        set pairs [expr {$fingers / 2}]
        if {$fingers % 2 == 0 && $pairs % $rows == 0 && !($rows % 2 && ($pairs / $rows) % 2)} {
            lappend wrong $combination
        }
    }
    list [llength $refused] $wrong
} -result {445 {}}

test ccpair-centroids-7 {the demo's centroids in um coincide at the middle of its dummies} -body {
    set plan [ccpair_plan_of {fingers 4 rows 2}]
    set xs {}
    set ys {}
    foreach feature [dict get $plan features] {
        if {[lindex $feature 0] ne "dummy"} continue
        lassign $feature _ _ llx lly urx ury
        lappend xs [expr {($llx + $urx) / 2.0}]
        lappend ys [expr {($lly + $ury) / 2.0}]
    }
    set middle [list [pantile::gen::um [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]] \
        [pantile::gen::um [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]]
    list [dict get $plan centroids] $middle
} -result {{A {4.265 3.500} B {4.265 3.500}} {4.265 3.500}}

test ccpair-centroids-8 {the centroids in um coincide for three rows of a pfet} -body {
    set centroids [dict get [ccpair_plan_of {device pfet_01v8 fingers 12 rows 3 l 0.25 dummies 3}] centroids]
    expr {[dict get $centroids A] eq [dict get $centroids B]}
} -result 1

# plan geometry
set ccpair_sets {
    demo    {fingers 4 rows 2 w 1.0 l 0.5}
    small   {fingers 8 rows 1 w 0.42 l 0.15 dummies 2}
    odd     {fingers 12 rows 2 w 0.845 l 0.155}
    pfet    {device pfet_01v8 fingers 12 rows 3 w 2.0 l 0.25 dummies 3 tap_width 1.0}
}

test ccpair-grid-1 {every shape and pin is on the grid} -body {
    lmap {name params} $ccpair_sets {
        list $name [ccpair_off_grid [ccpair_plan_of $params]]
    }
} -result {{demo {}} {small {}} {odd {}} {pfet {}}}

test ccpair-pins-1 {the demo pins, on the spines and the ring} -body {
    dict get [ccpair_plan_of {fingers 4 rows 2}] pins
} -result {DA {metal2 0.430 0.430 0.750 6.570} DB {metal2 7.780 0.430 8.100 6.570} GA {metal1 0.890 2.360 1.210 4.640} GB {metal1 7.320 2.360 7.640 4.640} S {metal1 1.350 0.730 1.670 6.270} B {metal1 0.000 0.000 8.530 0.290}}

test ccpair-pins-2 {the body of an nfet is ground and of a pfet power} -body {
    list [dict get [ccpair_plan_of {}] uses] [dict get [ccpair_plan_of {device pfet_01v8}] uses B]
} -result {{DA signal DB signal GA signal GB signal S signal B ground} power}

test ccpair-outline-1 {the demo outline is the ring} -body {
    set plan [ccpair_plan_of {fingers 4 rows 2}]
    list [dict get $plan outline] [lindex [dict get $plan features] 0]
} -result {{0.000 0.000 8.530 7.000} {ring p 0.000 0.000 8.530 7.000 0.290 0.360}}

test ccpair-outline-2 {a pfet's ring is n tap in an n-well over everything} -body {
    set plan [ccpair_plan_of {device pfet_01v8}]
    set wells [ccpair_boxes $plan nwell]
    set covered 1
    foreach layer {pdiff poly locali metal1 metal2} {
        foreach box [ccpair_boxes $plan $layer] {
            if {![ccpair_encloses [lindex $wells 0] $box]} {
                set covered 0
            }
        }
    }
    list [llength $wells] [llength [ccpair_boxes $plan nsd]] [llength [ccpair_boxes $plan psd]] \
        [llength [ccpair_boxes $plan ndiff]] [lindex [dict get $plan features] 0 1] $covered
} -result {1 4 0 0 n 1}

test ccpair-features-1 {one ring, and one dummy channel at each end of every row per dummy} -body {
    lmap {name params} $ccpair_sets {
        set plan [ccpair_plan_of $params]
        set kinds {}
        foreach feature [dict get $plan features] {
            dict incr kinds [lrange $feature 0 1]
        }
        list $name $kinds
    }
} -result {{demo {{ring p} 1 {dummy centroid} 4}} {small {{ring p} 1 {dummy centroid} 4}} {odd {{ring p} 1 {dummy centroid} 4}} {pfet {{ring n} 1 {dummy centroid} 18}}}

test ccpair-features-2 {every dummy channel lies under poly and inside the diffusion, w high and l wide} -body {
    lmap {name params} $ccpair_sets {
        set checked [pantile::gen::ccpair_params $params]
        set plan [pantile::gen::ccpair_plan $checked]
        set diffusion [expr {[dict get $checked device] eq "nfet_01v8" ? "ndiff" : "pdiff"}]
        set wrong {}
        foreach feature [dict get $plan features] {
            if {[lindex $feature 0] ne "dummy"} continue
            set box [lrange $feature 2 end]
            lassign $box llx lly urx ury
            set poly 0
            foreach shape [ccpair_boxes $plan poly] {
                if {[ccpair_encloses $shape $box]} {set poly 1}
            }
            set diff 0
            foreach shape [ccpair_boxes $plan $diffusion] {
                if {[ccpair_encloses $shape $box]} {set diff 1}
            }
            set size [list [pantile::gen::um [expr {$urx - $llx}]] [pantile::gen::um [expr {$ury - $lly}]]]
            if {!$poly || !$diff || $size ne [list [dict get $checked l] [dict get $checked w]]} {
                lappend wrong [list $box $poly $diff $size]
            }
        }
        list $name $wrong
    }
} -result {{demo {}} {small {}} {odd {}} {pfet {}}}

test ccpair-features-3 {the dummies sit at both ends of every row} -body {
    set plan [ccpair_plan_of {fingers 4 rows 2 dummies 2}]
    set diffs [lsort -real -index 1 [ccpair_boxes $plan ndiff]]
    set places {}
    foreach feature [dict get $plan features] {
        if {[lindex $feature 0] ne "dummy"} continue
        lassign $feature _ _ llx lly urx ury
        set row [lsearch -exact [lmap box $diffs {lindex $box 1}] $lly]
        set diff [lindex $diffs $row]
        set left [expr {$llx < ([lindex $diff 0] + [lindex $diff 2]) / 2.0 ? "left" : "right"}]
        dict incr places "$row $left"
    }
    set places
} -result {{0 left} 2 {0 right} 2 {1 left} 2 {1 right} 2}

test ccpair-via-1 {one via1 on every drain and two on each gate jumper, two jumpers a row} -body {
    lmap {name params} $ccpair_sets {
        set checked [pantile::gen::ccpair_params $params]
        set plan [pantile::gen::ccpair_plan $checked]
        expr {[llength [ccpair_boxes $plan via1]] == [dict get $checked fingers] + 4 * [dict get $checked rows]}
    }
} -result {1 1 1 1}

test ccpair-via-2 {every via1 lies inside metal1 and metal2} -body {
    lmap {name params} $ccpair_sets {
        set plan [ccpair_plan_of $params]
        set bare 0
        foreach via [ccpair_boxes $plan via1] {
            foreach layer {metal1 metal2} {
                set covered 0
                foreach box [ccpair_boxes $plan $layer] {
                    if {[ccpair_encloses $box $via]} {
                        set covered 1
                        break
                    }
                }
                if {!$covered} {
                    incr bare
                }
            }
        }
        set bare
    }
} -result {0 0 0 0}

test ccpair-apart-1 {drains stay apart on metal2} -body {
    lmap {name params} $ccpair_sets {
        ccpair_shorts [ccpair_plan_of $params] metal2 {DA DB}
    }
} -result {{} {} {} {}}

test ccpair-apart-2 {gates, source and body stay apart on metal1} -body {
    lmap {name params} $ccpair_sets {
        ccpair_shorts [ccpair_plan_of $params] metal1 {GA GB S B}
    }
} -result {{} {} {} {}}

test ccpair-apart-3 {each drain reaches its spine: three bars and six straps} -body {
    set plan [ccpair_plan_of {fingers 12 rows 3}]
    set groups [ccpair_groups $plan metal2 {DA DB}]
    list [llength [dict get $groups DA]] [llength [dict get $groups DB]]
} -result {10 10}

test ccpair-levels-1 {the rows swap the contact levels of A and B} -body {
    set params [pantile::gen::ccpair_params {fingers 4 rows 2}]
    set frame [pantile::gen::ccpair_frame $params]
    set pattern [pantile::gen::ccpair_pattern $params]
    lmap row {0 1} {
        set bars [dict get [pantile::gen::ccpair_row $params $frame [lindex $pattern $row] $row] bars]
        lmap net {GA GB} {
            lassign [dict get $bars $net] _ low _ high
            expr {abs(($low + $high) / 2.0 - [dict get $frame level1]) < 1e-9 ? "near" : "far"}
        }
    }
} -result {{near far} {far near}}

test ccpair-levels-2 {the two rows of the demo face each other with their gate contacts} -body {
    set plan [ccpair_plan_of {fingers 4 rows 2}]
    lassign [lsort -real -index 1 [ccpair_boxes $plan ndiff]] low high
    set between 0
    set outside 0
    foreach pc [ccpair_boxes $plan pc] {
        if {[lindex $pc 1] > [lindex $low 3] && [lindex $pc 3] < [lindex $high 1]} {
            incr between
        } else {
            incr outside
        }
    }
    list $between $outside
} -result {4 4}

test ccpair-levels-3 {the outermost drain bars belong to A at one end and B at the other} -body {
    set plan [ccpair_plan_of {fingers 4 rows 2}]
    set bars [lsort -real -index 1 [lmap box [ccpair_boxes $plan metal2] {
        lassign $box llx lly urx ury
        if {$urx - $llx < 2.0} continue
        set box
    }]]
    set ends {}
    foreach bar [list [lindex $bars 0] [lindex $bars end]] {
        set net {}
        foreach pin {DA DB} {
            if {[lindex $bar 0] <= [lindex [dict get $plan pins $pin] 3] && [lindex [dict get $plan pins $pin] 1] <= [lindex $bar 2]} {
                lappend net $pin
            }
        }
        lappend ends $net
    }
    set ends
} -result {DB DA}

# drawing steps, one row or one part of the plan at a time
proc ccpair_inputs {values} {
    set params [pantile::gen::ccpair_params $values]
    list $params [pantile::gen::ccpair_frame $params] [pantile::gen::ccpair_pattern $params]
}

proc ccpair_layer_count {boxes layer} {
    llength [lsearch -all -index 0 $boxes $layer]
}

test ccpair-columns-1 {each device has one drain column a finger pair, between the pair's own fingers} -body {
    lassign [ccpair_inputs {fingers 12 rows 2 dummies 2}] params frame pattern
    set columns [dict get $frame columns]
    lmap fingers $pattern {
        set drains [dict get [pantile::gen::ccpair_columns $params $frame $fingers] drains]
        set wrong {}
        foreach device {A B} {
            foreach x [dict get $drains $device] {
                set j [lsearch -exact $columns $x]
                if {[lindex $fingers $j-1] ne $device || [lindex $fingers $j] ne $device} {
                    lappend wrong $device $j
                }
            }
        }
        list [llength [dict get $drains A]] [llength [dict get $drains B]] $wrong
    }
} -result {{3 3 {}} {3 3 {}}}

test ccpair-columns-2 {every column is contacted, and only the drains have a via1} -body {
    lassign [ccpair_inputs {fingers 4 rows 2}] params frame pattern
    set cuts [dict get [pantile::gen::ccpair_columns $params $frame [lindex $pattern 0]] cuts]
    lmap layer {ndc mcon via1} {ccpair_layer_count $cuts $layer}
} -result {7 7 2}

test ccpair-drains-1 {the upper device's drain bar runs over the row and the other's under it, each out to its own spine} -body {
    lassign [ccpair_inputs {fingers 4 rows 2}] params frame pattern
    set drains [dict get [pantile::gen::ccpair_columns $params $frame [lindex $pattern 0]] drains]
    lmap upper {A B} {
        set bars [dict get [pantile::gen::ccpair_drain_bars $params $frame $drains $upper] bars]
        lassign [dict get $bars DA] da_left da_low
        lassign [dict get $bars DB] _ db_low db_right
        list $upper [expr {$da_low > [dict get $params w] ? "over" : "under"}] \
            [expr {$db_low > [dict get $params w] ? "over" : "under"}] \
            [expr {$da_left == [lindex [dict get $frame da_spine] 0]}] \
            [expr {$db_right == [lindex [dict get $frame db_spine] 1]}]
    }
} -result {{A over under 1 1} {B under over 1 1}}

test ccpair-gates-1 {one poly contact a finger pair of each device and one a dummy group, and poly on every finger and head} -body {
    lassign [ccpair_inputs {fingers 12 rows 2 dummies 3}] params frame pattern
    set levels [dict create A [dict get $frame level1] B [dict get $frame level2]]
    set gates [pantile::gen::ccpair_gates $params $frame [lindex $pattern 0] $levels]
    set counts [dict map {device pcs} [dict get $gates heads] {llength $pcs}]
    list $counts [ccpair_layer_count [dict get $gates cuts] pc] \
        [ccpair_layer_count [dict get $gates shapes] poly]
} -result {{A 3 B 3 D 2} 8 26}

test ccpair-gates-2 {the dummy gates are contacted under the row and tied out to both sides of the opening on li} -body {
    lassign [ccpair_inputs {fingers 4 rows 2 dummies 2}] params frame pattern
    set levels [dict create A [dict get $frame level1] B [dict get $frame level2]]
    set gates [pantile::gen::ccpair_gates $params $frame [lindex $pattern 0] $levels]
    set under [lmap pc [dict get $gates heads D] {expr {[lindex $pc 3] < 0}}]
    set ties [lmap box [dict get $gates shapes] {
        if {[lindex $box 0] ne "locali"} continue
        lassign $box _ llx lly urx ury
        list [expr {$llx == 0 ? "left" : $urx == [pantile::gen::snap [dict get $frame width]] ? "right" : "inside"}] \
            [expr {$ury < 0}]
    }]
    list $under $ties
} -result {{1 1} {{left 1} {right 1}}}

test ccpair-jumpers-1 {each row has two gate jumpers on metal2 with a via1 at both ends} -body {
    lassign [ccpair_inputs {fingers 12 rows 3}] params frame pattern
    set row 0
    lmap fingers $pattern {
        set levels [dict create A [dict get $frame level[expr {$row % 2 + 1}]] B [dict get $frame level[expr {2 - $row % 2}]]]
        incr row
        set heads [dict get [pantile::gen::ccpair_gates $params $frame $fingers $levels] heads]
        set bars [pantile::gen::ccpair_gate_bars $frame $heads]
        set jumpers [lmap box [dict get $bars shapes] {
            if {[lindex $box 0] ne "metal2"} continue
            lrange $box 1 end
        }]
        set bare 0
        foreach via [dict get $bars cuts] {
            if {[lindex $via 0] ne "via1"} continue
            set covered 0
            foreach jumper $jumpers {
                if {[ccpair_encloses $jumper [lrange $via 1 end]]} {
                    set covered 1
                }
            }
            if {!$covered} {
                incr bare
            }
        }
        list [llength $jumpers] [ccpair_layer_count [dict get $bars cuts] via1] $bare
    }
} -result {{2 4 0} {2 4 0} {2 4 0}}

test ccpair-jumpers-2 {the jumpers of GA and GB end on the left and right gate spines} -body {
    lassign [ccpair_inputs {fingers 4 rows 2}] params frame pattern
    set levels [dict create A [dict get $frame level1] B [dict get $frame level2]]
    set heads [dict get [pantile::gen::ccpair_gates $params $frame [lindex $pattern 0] $levels] heads]
    set bars [dict get [pantile::gen::ccpair_gate_bars $frame $heads] bars]
    lmap {net spine} {GA ga_spine GB gb_spine} {
        lassign [dict get $bars $net] llx _ urx
        expr {[list $llx $urx] eq [dict get $frame $spine]}
    }
} -result {1 1}

test ccpair-channels-1 {one row's dummy channels lie under its outermost gates, l wide and w high} -body {
    lassign [ccpair_inputs {fingers 4 rows 1 dummies 2 w 0.42 l 0.15}] params frame pattern
    lmap channel [pantile::gen::ccpair_channels $params $frame [lindex $pattern 0]] {
        lassign $channel kind llx lly urx ury
        list $kind [lsearch -exact [dict get $frame gate_left] $llx] \
            [pantile::gen::um [expr {$urx - $llx}]] [pantile::gen::um $lly] [pantile::gen::um $ury]
    }
} -result {{channel 0 0.150 0.000 0.420} {channel 1 0.150 0.000 0.420} {channel 10 0.150 0.000 0.420} {channel 11 0.150 0.000 0.420}}

test ccpair-rows-1 {every row adds a bar span to each net and a height} -body {
    lassign [ccpair_inputs {fingers 12 rows 3}] params frame pattern
    set rows [pantile::gen::ccpair_rows $params $frame $pattern]
    list [dict map {net span} [dict get $rows spans] {llength $span}] [llength [dict get $rows heights]]
} -result {{S 6 DA 6 DB 6 GA 6 GB 6} 3}

test ccpair-spines-1 {the spines of each pair of nets run the same length, and S has two spines but one pin} -body {
    lassign [ccpair_inputs {fingers 12 rows 3}] params frame pattern
    set spines [pantile::gen::ccpair_spines $frame [dict get [pantile::gen::ccpair_rows $params $frame $pattern] spans]]
    set pins [dict get $spines pins]
    set lengths [dict map {net pin} $pins {
        lassign $pin _ _ lly _ ury
        pantile::gen::um [expr {$ury - $lly}]
    }]
    list [expr {[dict get $lengths DA] == [dict get $lengths DB]}] \
        [expr {[dict get $lengths GA] == [dict get $lengths GB]}] \
        [llength [dict get $spines shapes]] [dict keys $pins]
} -result {1 1 6 {DA DB GA GB S}}

test ccpair-order-1 {boxes come out by layer in the paint order, contacts last, and keep their order within a layer} -body {
    pantile::gen::ccpair_order {{via1 0 0 1 1} {metal1 0 0 2 2} {ndiff 0 0 3 3} {metal1 1 1 2 2} {pc 0 0 1 1}}
} -result {{ndiff 0 0 3 3} {metal1 0 0 2 2} {metal1 1 1 2 2} {pc 0 0 1 1} {via1 0 0 1 1}}

test ccpair-ring-1 {the ring is a p tap around an nfet pair and an n tap around a pfet pair, tap_width outside the frame} -body {
    lmap device {nfet_01v8 pfet_01v8} {
        lassign [ccpair_inputs [dict create device $device fingers 4 rows 2 tap_width 0.5]] params frame pattern
        set ring [pantile::gen::ccpair_ring $params $frame]
        lassign [lindex [dict get $ring features] 0] _ type llx lly urx ury width
        list $type [pantile::gen::um [expr {$urx - $llx - [dict get $frame width]}]] \
            [pantile::gen::um [expr {$ury - $lly - [dict get $frame height]}]] $width
    }
} -result {{p 1.000 1.000 0.500} {n 1.000 1.000 0.500}}

test ccpair-features-4 {the ring comes first, then one dummy a channel, moved by the tap width} -body {
    lassign [ccpair_inputs {fingers 4 rows 2}] params frame pattern
    set ring [pantile::gen::ccpair_ring $params $frame]
    set features [pantile::gen::ccpair_features $ring {{channel 1.0 0.0 1.5 1.0}} 0.29]
    list [llength $features] [lindex $features 0 0] [lindex $features 1]
} -result {2 ring {dummy centroid 1.290 0.290 1.790 1.290}}

test ccpair-centroids-9 {the centroid step gives the plan's centroids} -body {
    lassign [ccpair_inputs {fingers 4 rows 2}] params frame pattern
    set heights [dict get [pantile::gen::ccpair_rows $params $frame $pattern] heights]
    list [pantile::gen::ccpair_centroids_um $params $frame $pattern $heights] \
        [dict get [pantile::gen::ccpair_plan $params] centroids]
} -result {{A {4.265 3.500} B {4.265 3.500}} {A {4.265 3.500} B {4.265 3.500}}}

rename pantile::gen::ccpair_draw {}
rename pantile::gen::ccpair_draw_magic pantile::gen::ccpair_draw
foreach name {ccpair_try ccpair_stop ccpair_pass ccpair_plan_of ccpair_boxes ccpair_encloses
        ccpair_off_grid ccpair_groups ccpair_shorts ccpair_combinations ccpair_inputs
        ccpair_layer_count} {
    rename $name {}
}
unset ccpair_sets
test ccpair-order-2 {a box on a layer outside the paint order stops the plan} -body {
    pantile::gen::ccpair_order {{poly 0 0 1 1} {nwell 0 0 2 2}}
} -returnCodes error -result {ccpair: layer nwell is not in the paint order (ndiff, pdiff, poly, locali, metal1, metal2, ndc, pdc, pc, mcon, via1)}

cleanupTests
