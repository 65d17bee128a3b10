package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# the real draw step needs Magic; this one counts its calls
rename pantile::gen::mimarray_draw pantile::gen::mimarray_draw_magic
proc pantile::gen::mimarray_draw {cell params} {
    incr ::mimarray_draws
    return [dict get [pantile::gen::mimarray_plan $params] pins]
}

set demo_map {
    {OUTP OUTN OUTN OUTP}
    {OUTN OUTP OUTP OUTN}
    {OUTN OUTP OUTP OUTN}
    {OUTP OUTN OUTN OUTP}
}

proc demo {args} {
    return [dict merge [list map $::demo_map] $args]
}

# a map of one net, rows x columns
proc filled {rows columns {net C}} {
    return [lrepeat $rows [lrepeat $columns $net]]
}

# status, message and the number of draws
proc attempt {params} {
    set ::mimarray_draws 0
    set status [catch {pantile::gen::mimarray cell $params} message]
    return [list $status $message $::mimarray_draws]
}

proc stops {params pattern} {
    lassign [attempt $params] status message draws
    if {!$status} {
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

proc draws {params} {
    lassign [attempt $params] status message draws
    if {$status} {
        return "stopped: $message"
    }
    return $draws
}

proc inside {inner outer} {
    lassign $inner llx lly urx ury
    lassign $outer x0 y0 x1 y1
    return [expr {$llx >= $x0 && $lly >= $y0 && $urx <= $x1 && $ury <= $y1}]
}

test mimarray-defaults-1 {every accepted parameter has a default in one place} -body {
    lsort [dict keys [pantile::gen::mimarray_defaults]]
} -result {column_gap columns dummies ground l map row_gap rows shield w}

test mimarray-demo-1 {the demo parameters draw once and return one pin a net and ground} -body {
    set ::mimarray_draws 0
    lassign [pantile::gen::mimarray mimarray_demo [demo w 2.1 l 2.1]] cell pins
    list $cell [lsort [dict keys $pins]] [lindex [dict get $pins OUTP] 0] [lindex [dict get $pins VSS] 0] $::mimarray_draws
} -result {mimarray_demo {OUTN OUTP VSS} metal4 metal3 1}

# unit size
test mimarray-w-1 {w at the kit minimum} -body {draws [demo w 2.0]} -result 1
test mimarray-w-2 {w just below the kit minimum} -body {
    stops [demo w 1.995] "mimarray: w = 1.995 um is below the kit minimum 2.0 um"
} -result stopped
test mimarray-w-3 {w at the kit maximum} -body {draws [demo w 30]} -result 1
test mimarray-w-4 {w just above the kit maximum} -body {
    stops [demo w 30.005] "mimarray: w = 30.005 um is above the kit maximum 30.0 um"
} -result stopped
test mimarray-l-1 {l at the kit minimum} -body {draws [demo l 2.0]} -result 1
test mimarray-l-2 {l just below the kit minimum} -body {
    stops [demo l 1.995] "mimarray: l = 1.995 um is below the kit minimum 2.0 um"
} -result stopped
test mimarray-l-3 {l at the kit maximum} -body {draws [demo l 30.0]} -result 1
test mimarray-l-4 {l just above the kit maximum} -body {
    stops [demo l 30.005] "mimarray: l = 30.005 um is above the kit maximum 30.0 um"
} -result stopped
test mimarray-w-5 {w off the grid} -body {
    stops [demo w 2.0025] "mimarray: w = 2.0025 um is off the 0.005 um grid"
} -result stopped
test mimarray-l-5 {l off the grid} -body {
    stops [demo l 4.001] "mimarray: l = 4.001 um is off the 0.005 um grid"
} -result stopped
test mimarray-w-6 {w garbled} -body {
    stops [demo w 2.o] "mimarray: w = '2.o' is not a number"
} -result stopped
test mimarray-w-7 {w empty} -body {
    stops [demo w ""] "mimarray: parameter w is missing"
} -result stopped

# grid size
test mimarray-rows-1 {one row} -body {draws [list rows 1 columns 2 map {{A A}}]} -result 1
test mimarray-rows-2 {no rows} -body {
    stops [list rows 0 map {{A A A A}}] "mimarray: rows = 0 is below the minimum 1"
} -result stopped
test mimarray-rows-3 {rows at the maximum} -body {
    draws [list rows 16 columns 2 map [filled 16 2]]
} -result 1
test mimarray-rows-4 {rows just above the maximum} -body {
    stops [list rows 17 columns 2 map [filled 17 2]] "mimarray: rows = 17 is above the maximum 16"
} -result stopped
test mimarray-rows-5 {rows not whole} -body {
    stops [demo rows 4.0] "mimarray: rows = '4.0' is not a whole number"
} -result stopped
test mimarray-columns-1 {one column} -body {draws [list rows 2 columns 1 map {A A}]} -result 1
test mimarray-columns-2 {no columns} -body {
    stops [list rows 1 columns 0 map {{}}] "mimarray: columns = 0 is below the minimum 1"
} -result stopped
test mimarray-columns-3 {columns at the maximum} -body {
    draws [list rows 2 columns 16 map [filled 2 16]]
} -result 1
test mimarray-columns-4 {columns just above the maximum} -body {
    stops [list rows 2 columns 17 map [filled 2 17]] "mimarray: columns = 17 is above the maximum 16"
} -result stopped
test mimarray-columns-5 {columns garbled} -body {
    stops [demo columns four] "mimarray: columns = 'four' is not a whole number"
} -result stopped

# gaps
test mimarray-gap-1 {column gap at the kit MIM spacing} -body {draws [demo column_gap 0.84]} -result 1
test mimarray-gap-2 {column gap just below the kit MIM spacing} -body {
    stops [demo column_gap 0.835] "mimarray: column_gap = 0.835 um is below the kit (capm.2a) minimum 0.84 um"
} -result stopped
test mimarray-gap-3 {row gap at the room for two tracks} -body {draws [demo row_gap 1.61]} -result 1
test mimarray-gap-4 {row gap just below the room for two tracks} -body {
    stops [demo row_gap 1.605] "mimarray: row_gap = 1.605 um is below the two-track minimum 1.61 um"
} -result stopped
test mimarray-gap-5 {gap at the maximum} -body {draws [demo column_gap 10.0 row_gap 10]} -result 1
test mimarray-gap-6 {gap just above the maximum} -body {
    stops [demo row_gap 10.005] "mimarray: row_gap = 10.005 um is above the maximum 10.0 um"
} -result stopped
test mimarray-gap-7 {gap off the grid} -body {
    stops [demo column_gap 1.001] "mimarray: column_gap = 1.001 um is off the 0.005 um grid"
} -result stopped

# map
test mimarray-map-1 {map missing} -body {
    stops {} "mimarray: parameter map is missing"
} -result stopped
test mimarray-map-2 {map with a row too few} -body {
    stops [list map [lrange $demo_map 0 2]] "mimarray: map has 3 rows, expected exactly rows = 4"
} -result stopped
test mimarray-map-3 {map with a row too many} -body {
    stops [list map [list {*}$demo_map {A A A A}]] "mimarray: map has 5 rows, expected exactly rows = 4"
} -result stopped
test mimarray-map-4 {map row with an entry too many} -body {
    stops [list map [lreplace $demo_map 1 1 {OUTN OUTP OUTP OUTN OUTP}]] \
        "mimarray: map row 2 has 5 entries, expected exactly columns = 4"
} -result stopped
test mimarray-map-5 {map row with an entry too few} -body {
    stops [list map [lreplace $demo_map 3 3 {OUTP OUTN OUTN}]] \
        "mimarray: map row 4 has 3 entries, expected exactly columns = 4"
} -result stopped
test mimarray-map-6 {map garbled} -body {
    stops [list map "\{OUTP OUTN" rows 1 columns 2] "mimarray: map = '\{OUTP OUTN' is not a list of rows"
} -result stopped
test mimarray-map-7 {net name with a dash} -body {
    stops [list map [lreplace $demo_map 0 0 {OUTP OUT-N OUTN OUTP}]] \
        "mimarray: map entry 'OUT-N' at row 1, column 2 is not a legal net name*"
} -result stopped
test mimarray-map-8 {net name starting with a digit} -body {
    stops [list map [lreplace $demo_map 2 2 {OUTN OUTP OUTP 1OUT}]] \
        "mimarray: map entry '1OUT' at row 3, column 4 is not a legal net name*"
} -result stopped
test mimarray-map-9 {a third net} -body {
    stops [list map [lreplace $demo_map 0 0 {OUTP OUTN OUTN CREF}]] \
        "mimarray: map names 3 nets (OUTP, OUTN, CREF), above the maximum 2*"
} -result stopped
test mimarray-map-10 {an active unit on the ground net} -body {
    stops [list map [lreplace $demo_map 1 1 {OUTN OUTP vss OUTN}]] \
        "mimarray: map entry 'vss' at row 2, column 3 is the ground net*"
} -result stopped
test mimarray-map-11 {two nets that differ only in case} -body {
    stops [list map [lreplace $demo_map 3 3 {OUTP OUTN OUTN outp}]] \
        "mimarray: map nets 'OUTP' and 'outp' differ only in case*"
} -result stopped
test mimarray-map-12 {one net} -body {draws [demo map [filled 4 4 HOLD]]} -result 1

# common centroid
test mimarray-centroid-1 {the demo map is common-centroid} -body {
    pantile::gen::mimarray_centroid_warnings $demo_map
} -result {}
test mimarray-centroid-2 {a map split in halves draws with a warning} -body {
    draws [list rows 2 columns 2 map {{A A} {B B}}]
} -result 1 -errorOutput "mimarray: warning: map is not common-centroid, net B has its centroid at row 2, column 1.5 and net A at row 1, column 1.5\n"
test mimarray-centroid-3 {the demo map draws without a warning} -body {
    draws [demo]
} -result 1 -errorOutput ""

# layers and switches
test mimarray-shield-1 {shield on metal1} -body {draws [demo shield metal1]} -result 1
test mimarray-shield-2 {shield on the bottom-plate metal} -body {
    stops [demo shield metal3] "mimarray: shield = 'metal3' is not one of metal1, metal2"
} -result stopped
test mimarray-shield-3 {shield on a made-up layer} -body {
    stops [demo shield nokit] "mimarray: shield = 'nokit' is not one of metal1, metal2"
} -result stopped
test mimarray-dummies-1 {no dummy ring} -body {draws [demo dummies 0]} -result 1
test mimarray-dummies-2 {dummies neither on nor off} -body {
    stops [demo dummies 2] "mimarray: dummies = '2' is not one of 0, 1"
} -result stopped
test mimarray-ground-1 {ground net renamed} -body {draws [demo ground AGND]} -result 1
test mimarray-ground-2 {ground net name with a space} -body {
    stops [demo ground "V SS"] "mimarray: ground = 'V SS' is not a legal net name*"
} -result stopped
test mimarray-unknown-1 {unknown parameter} -body {
    stops [demo width 2.0] "mimarray: unknown parameter 'width'*"
} -result stopped
test mimarray-unknown-2 {parameters that are no dictionary} -body {
    stops {w 2.0 l} "mimarray: parameters must be a dictionary*"
} -result stopped

test mimarray-nan-1 {NaN is no unit width} -body {
    stops [demo w NaN] "mimarray: w = 'NaN' is not a number"
} -result stopped
test mimarray-cell-1 {a cell name with a space stops before drawing} -body {
    set ::mimarray_draws 0
    list [catch {pantile::gen::mimarray {bad cell} [demo]} message] $message $::mimarray_draws
} -result {1 {mimarray: cell name 'bad cell' is not a plain identifier} 0}
test mimarray-check-1 {the check alone refuses a missing parameter} -body {
    set params [pantile::gen::merge mimarray [pantile::gen::mimarray_defaults] [demo]]
    list [catch {pantile::gen::mimarray_check [dict remove $params shield]} message] $message
} -result {1 {mimarray: parameter shield is missing}}
test mimarray-check-2 {the check alone refuses an unknown parameter} -body {
    set params [pantile::gen::merge mimarray [pantile::gen::mimarray_defaults] [demo]]
    catch {pantile::gen::mimarray_check [dict replace $params colour red]} message
    string match "mimarray: unknown parameter 'colour'*" $message
} -result 1

# the plan that the draw step paints
proc plan {params} {
    return [pantile::gen::mimarray_plan [pantile::gen::mimarray_params $params]]
}

proc layer_boxes {plan layer} {
    set boxes {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend boxes [lrange $shape 1 end]
        }
    }
    return $boxes
}

test mimarray-plan-1 {a unit for every map entry and every ring place} -body {
    list [llength [layer_boxes [plan [demo]] mimcap]] [llength [layer_boxes [plan [demo dummies 0]] mimcap]]
} -result {36 16}

test mimarray-plan-2 {the shield and the sheet lie under every unit} -body {
    set result {}
    foreach shield {metal1 metal2} {
        set units [plan [demo shield $shield]]
        set cover [lindex [layer_boxes $units $shield] end]
        set sheet [lindex [layer_boxes $units metal3] 0]
        set outside 0
        foreach unit [layer_boxes $units mimcap] {
            incr outside [expr {![inside $unit $cover] || ![inside $unit $sheet]}]
        }
        lappend result $outside
    }
    set result
} -result {0 0}

test mimarray-plan-3 {every coordinate on the 0.005 um grid} -body {
    set off 0
    foreach shape [dict get [plan [demo w 2.345 l 3.005 column_gap 0.955]] shapes] {
        foreach value [lrange $shape 1 end] {
            set steps [expr {$value / 0.005}]
            incr off [expr {abs($steps - round($steps)) > 1e-6}]
        }
    }
    set off
} -result 0

test mimarray-plan-4 {dummy units drop to the sheet and active ones do not} -body {
    list [llength [layer_boxes [plan [demo]] via3]] [llength [layer_boxes [plan [demo dummies 0]] via3]]
} -result {20 0}

test mimarray-plan-5 {a metal1 shield is tied through via1 and via2} -body {
    set units [plan [demo shield metal1]]
    expr {[llength [layer_boxes $units via1]] > 0 && [llength [layer_boxes $units via1]] == [llength [layer_boxes $units via2]]}
} -result 1

# Magic writes no cut where a via is drawn narrower than its size
test mimarray-plan-6 {every via at its exact size, also where the sheet width is an odd number of grid steps} -body {
    set wrong {}
    foreach params [list \
            [list column_gap 0.955 dummies 0 map [filled 4 4 HOLD] w 2.1 l 2.1] \
            [demo column_gap 0.955 w 2.1 l 2.1 shield metal1] \
            [demo w 2.345 l 3.005] \
            [demo]] {
        set units [plan $params]
        foreach {layer size} {via1 0.26 via2 0.28 via3 0.32} {
            foreach box [layer_boxes $units $layer] {
                lassign $box llx lly urx ury
                if {abs($urx - $llx - $size) > 1e-6 || abs($ury - $lly - $size) > 1e-6} {
                    lappend wrong [list $layer {*}$box]
                }
            }
        }
    }
    lrange $wrong 0 3
} -result {}

rename pantile::gen::mimarray_draw {}
rename pantile::gen::mimarray_draw_magic pantile::gen::mimarray_draw
cleanupTests
