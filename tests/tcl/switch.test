package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# stand-in for the Magic drawing step, recording each call
rename pantile::gen::switch_draw pantile::gen::switch_draw_magic
proc pantile::gen::switch_draw {cell params} {
    lappend ::switch_draws [list $cell $params]
    return [list $cell {}]
}

proc switch_try {params} {
    set ::switch_draws {}
    set failed [catch {pantile::gen::switch test_cell $params} message]
    return [list $failed [llength $::switch_draws] $message]
}

# a stop must name the parameter, the value and the bound, and draw nothing
proc switch_stop {params pattern} {
    lassign [switch_try $params] failed draws message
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

proc switch_pass {params} {
    lassign [switch_try $params] failed draws message
    if {$failed} {
        return "stopped: $message"
    }
    return "drawn $draws"
}

proc switch_drawn {params key} {
    switch_try $params
    dict get [lindex $::switch_draws 0 1] $key
}

test switch-defaults-1 {every accepted parameter has a default} -body {
    lsort [dict keys [pantile::gen::switch_defaults]]
} -result {device dummy_w l nf tap_width w}

test switch-defaults-2 {the defaults pass the check} -body {
    switch_pass {}
} -result {drawn 1}

test switch-plan-1 {the plan's starting size is drawn once, as checked} -body {
    switch_try {device nfet_01v8 w 0.84 l 0.15 nf 1 dummy_w 0.42}
    set ::switch_draws
} -result {{test_cell {device nfet_01v8 w 0.840 l 0.150 nf 1 dummy_w 0.420 tap_width 0.290}}}

test switch-device-1 {pfet_01v8 is accepted} -body {
    switch_pass {device pfet_01v8}
} -result {drawn 1}

test switch-device-2 {a device of no kit stops} -body {
    switch_stop {device nokit_fet} {*device = 'nokit_fet' is not one of nfet_01v8, pfet_01v8*}
} -result stopped

test switch-w-1 {w at the model minimum passes} -body {
    switch_pass {w 0.42 dummy_w 0.42}
} -result {drawn 1}

test switch-w-2 {w just under the model minimum stops} -body {
    switch_stop {w 0.41 dummy_w 0.41} {*w = 0.41 um*model minimum 0.42 um*}
} -result stopped

test switch-w-3 {w at its maximum passes} -body {
    switch_pass {w 10.0}
} -result {drawn 1}

test switch-w-4 {w just over its maximum stops} -body {
    switch_stop {w 10.01} {*w = 10.01 um*maximum 10.0 um*}
} -result stopped

test switch-w-5 {a width off the 0.005 um grid stops} -body {
    switch_stop {w 0.843} {*w = 0.843 um*off the 0.005 um grid*}
} -result stopped

test switch-w-6 {a width between 0.01 um steps stops} -body {
    switch_stop {w 0.845} {*w = 0.845 um*off the 0.01 um drawing step*}
} -result stopped

test switch-w-7 {a garbled width stops} -body {
    switch_stop {w 0.8q} {*w = '0.8q' is not a number*}
} -result stopped

test switch-w-8 {NaN is no width} -body {
    switch_stop {w NaN} {*w = 'NaN' is not a number*}
} -result stopped

test switch-w-9 {an infinite width stops at the maximum} -body {
    switch_stop {w Inf} {*w = Inf um*maximum 10.0 um*}
} -result stopped

test switch-w-10 {an empty width is missing} -body {
    switch_stop {w {}} {*parameter w is missing*}
} -result stopped

test switch-dummy-1 {the dummy width follows w by default} -body {
    switch_drawn {w 1.0} dummy_w
} -result 0.500

test switch-dummy-2 {half of 0.84 um keeps the model minimum} -body {
    switch_drawn {w 0.84} dummy_w
} -result 0.420

test switch-dummy-3 {half of 0.83 um is raised to the model minimum} -body {
    switch_drawn {w 0.83} dummy_w
} -result 0.420

test switch-dummy-4 {half of 0.6 um is raised to the model minimum} -body {
    switch_drawn {w 0.6} dummy_w
} -result 0.420

test switch-dummy-13 {half of 0.86 um is above the model minimum and kept} -body {
    switch_drawn {w 0.86} dummy_w
} -result 0.430

test switch-dummy-5 {half of an odd step is rounded down} -body {
    switch_drawn {w 0.85} dummy_w
} -result 0.420

test switch-dummy-6 {a dummy at the model minimum passes} -body {
    switch_pass {w 2.0 dummy_w 0.42}
} -result {drawn 1}

test switch-dummy-7 {a dummy just under the model minimum stops} -body {
    switch_stop {w 2.0 dummy_w 0.41} {*dummy_w = 0.41 um*model minimum 0.42 um*}
} -result stopped

test switch-dummy-8 {a dummy as wide as the switch passes} -body {
    switch_pass {w 0.84 dummy_w 0.84}
} -result {drawn 1}

test switch-dummy-9 {a dummy wider than the switch stops} -body {
    switch_stop {w 0.84 dummy_w 0.85} {*dummy_w = 0.85 um*maximum w = 0.84 um*}
} -result stopped

test switch-dummy-10 {a dummy width between 0.01 um steps stops} -body {
    switch_stop {w 2.0 dummy_w 0.425} {*dummy_w = 0.425 um*off the 0.01 um drawing step*}
} -result stopped

test switch-dummy-11 {a garbled dummy width stops} -body {
    switch_stop {dummy_w half} {*dummy_w = 'half' is not a number*}
} -result stopped

test switch-dummy-12 {an empty dummy width is missing} -body {
    switch_stop {dummy_w {}} {*parameter dummy_w is missing*}
} -result stopped

test switch-l-1 {l at the kit minimum passes} -body {
    switch_pass {l 0.15}
} -result {drawn 1}

test switch-l-2 {l just under the kit minimum stops} -body {
    switch_stop {l 0.145} {*l = 0.145 um*kit minimum 0.15 um*}
} -result stopped

test switch-l-3 {l at its maximum passes} -body {
    switch_pass {l 2.0}
} -result {drawn 1}

test switch-l-4 {l just over its maximum stops} -body {
    switch_stop {l 2.01} {*l = 2.01 um*maximum 2.0 um*}
} -result stopped

test switch-l-5 {a length off the grid stops} -body {
    switch_stop {l 0.152} {*l = 0.152 um*off the 0.005 um grid*}
} -result stopped

test switch-l-6 {a garbled length stops} -body {
    switch_stop {l short} {*l = 'short' is not a number*}
} -result stopped

test switch-nf-1 {one finger passes} -body {
    switch_pass {nf 1}
} -result {drawn 1}

test switch-nf-2 {no finger stops} -body {
    switch_stop {nf 0} {*nf = 0 is below the minimum 1*}
} -result stopped

test switch-nf-3 {the most fingers pass} -body {
    switch_pass {nf 20}
} -result {drawn 1}

test switch-nf-4 {one finger more than the most stops} -body {
    switch_stop {nf 21} {*nf = 21 is above the maximum 20*}
} -result stopped

test switch-nf-5 {a fraction of a finger stops} -body {
    switch_stop {nf 1.5} {*nf = '1.5' is not a whole number*}
} -result stopped

test switch-nf-6 {a garbled finger count stops} -body {
    switch_stop {nf two} {*nf = 'two' is not a whole number*}
} -result stopped

test switch-tap-1 {the narrowest tap passes} -body {
    switch_pass {tap_width 0.29}
} -result {drawn 1}

test switch-tap-2 {a tap just under the narrowest stops} -body {
    switch_stop {tap_width 0.28} {*tap_width = 0.28 um*minimum 0.29 um*}
} -result stopped

test switch-tap-3 {the widest tap passes} -body {
    switch_pass {tap_width 1.0}
} -result {drawn 1}

test switch-tap-4 {a tap just over the widest stops} -body {
    switch_stop {tap_width 1.01} {*tap_width = 1.01 um*maximum 1.0 um*}
} -result stopped

test switch-tap-5 {tap widths between 0.01 um steps pass on the grid} -body {
    list [switch_drawn {tap_width 0.785} tap_width] [switch_drawn {tap_width 0.305} tap_width]
} -result {0.785 0.305}

test switch-tap-6 {a tap off the 0.005 um grid stops} -body {
    switch_stop {tap_width 0.787} {switch: tap_width = 0.787 um is off the 0.005 um grid}
} -result stopped

test switch-tap-7 {a tap one grid step past either end stops} -body {
    list [switch_stop {tap_width 0.285} {switch: tap_width = 0.285 um is below the minimum 0.29 um}] \
        [switch_stop {tap_width 1.005} {switch: tap_width = 1.005 um is above the maximum 1.0 um}]
} -result {stopped stopped}

test switch-input-1 {an unknown parameter stops} -body {
    switch_stop {width 1.0} {*unknown parameter 'width'*}
} -result stopped

test switch-input-2 {parameters that are no dictionary stop} -body {
    switch_stop {w 0.84 l} {*must be a dictionary*}
} -result stopped

test switch-input-3 {a cell name that is no identifier stops} -body {
    set ::switch_draws {}
    list [catch {pantile::gen::switch {bad cell} {}} message] \
        [llength $::switch_draws] $message
} -result {1 0 {switch: cell name 'bad cell' is not a plain identifier}}

test switch-params-1 {the parameter step alone lets dummy_w follow w} -body {
    dict get [pantile::gen::switch_params {w 1.0}] dummy_w
} -result 0.500

test switch-params-2 {the parameter step alone stops a bad value} -body {
    list [catch {pantile::gen::switch_params {w 0.41 dummy_w 0.42}} message] $message
} -result {1 {switch: w = 0.41 um is below the model minimum 0.42 um}}

test switch-check-1 {the check alone wants every parameter} -body {
    list [catch {pantile::gen::switch_check {device nfet_01v8 w 0.84}} message] $message
} -result {1 {switch: parameter l is missing}}

test switch-check-2 {the check alone refuses an unknown parameter} -body {
    set params [dict set [pantile::gen::switch_defaults] colour red]
    list [catch {pantile::gen::switch_check $params} message] $message
} -result {1 {switch: unknown parameter 'colour' (accepted: device, w, l, nf, dummy_w, tap_width)}}

# plan cases, on devices probed in Magic by tests/cases/switch/probe_devices.tcl
set fixtures [file join $root tests cases switch]
set scratch [file join $root build test switch]
file mkdir $scratch
set switch_sets {
    demo     {device nfet_01v8 w 0.84 l 0.15 nf 1 dummy_w 0.42 tap_width 0.29}
    pfet_nf3 {device pfet_01v8 w 2.0 l 0.5 nf 3 dummy_w 1.0 tap_width 0.55}
}

# the probed devices, skipping comment lines
proc read_devices {path} {
    if {[catch {open $path} channel]} {
        error "switch fixture: cannot read $path ($channel)"
    }
    set text [read $channel]
    close $channel
    set devices [join [lsearch -all -inline -not -glob [split $text \n] #*] \n]
    if {[catch {dict size $devices}]} {
        error "switch fixture: $path is not a dictionary of devices"
    }
    foreach name {dummy_d main dummy_s} {
        if {![dict exists $devices $name]} {
            error "switch fixture: $path has no device $name"
        }
    }
    return $devices
}

proc fixture_plan {name {devices {}}} {
    if {$devices eq {}} {
        set devices [read_devices [file join $::fixtures $name.devices]]
    }
    set params [pantile::gen::switch_check [dict get $::switch_sets $name]]
    return [pantile::gen::switch_plan $params $devices]
}

proc plan_boxes {plan layer} {
    lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc encloses {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner llx lly urx ury
    expr {$x0 <= $llx && $y0 <= $lly && $x1 >= $urx && $y1 >= $ury}
}

proc off_grid {plan} {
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

# via1 count, columns without exactly one via1 over them after the move, and
# via1 cuts that lack a metal1 or a metal2 shape around them
proc via_report {name} {
    set devices [read_devices [file join $::fixtures $name.devices]]
    set plan [fixture_plan $name $devices]
    set vias [plan_boxes $plan via1]

    set lost {}
    dict for {device probed} $devices {
        lassign [dict get $plan moves [dict get $probed instance]] dx dy
        set y [expr {[dict get $probed y] + $dy}]
        set k 0
        foreach column [dict get $probed columns] {
            set x [expr {[dict get $probed x] + $dx + $column}]
            set hits 0
            foreach via $vias {
                lassign $via llx lly urx ury
                if {abs(($llx + $urx) / 2.0 - $x) < 0.0025 && abs(($lly + $ury) / 2.0 - $y) < 0.0025} {
                    incr hits
                }
            }
            if {$hits != 1} {
                lappend lost "$device column $k has $hits"
            }
            incr k
        }
    }

    set bare {}
    foreach via $vias {
        foreach layer {metal1 metal2} {
            set covered 0
            foreach box [plan_boxes $plan $layer] {
                if {[encloses $box $via]} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                lappend bare "$layer missing at $via"
            }
        }
    }
    return [list [llength $vias] $lost $bare]
}

# metal2 shapes reached from the D and from the S pin through overlapping or
# touching boxes; corner contact counts, to err on the side of a short
proc metal2_groups {name} {
    set plan [fixture_plan $name]
    set boxes [plan_boxes $plan metal2]
    set groups {}
    foreach pin {D S} {
        set reached {}
        set pending [list [lrange [dict get $plan pins $pin] 1 end]]
        while {[llength $pending]} {
            set pending [lassign $pending current]
            set index 0
            foreach box $boxes {
                if {$index ni $reached} {
                    lassign $current x0 y0 x1 y1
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

    set shared [llength [lmap index [dict get $groups D] {
        if {$index ni [dict get $groups S]} continue
        set index
    }]]
    set stray 0
    for {set index 0} {$index < [llength $boxes]} {incr index} {
        if {$index ni [dict get $groups D] && $index ni [dict get $groups S]} {
            incr stray
        }
    }
    return [list shared $shared stray $stray]
}

# tap layers found, and each n-well's reach beyond the ring: left, bottom,
# right, top
proc ring_margins {name} {
    set plan [fixture_plan $name]
    set taps {}
    set ring {}
    foreach layer {psd nsd} {
        set boxes [plan_boxes $plan $layer]
        if {[llength $boxes] == 0} continue
        lappend taps $layer
        foreach box $boxes {
            if {$ring eq {}} {
                set ring $box
            }
            lassign $ring x0 y0 x1 y1
            lassign $box llx lly urx ury
            set ring [list [expr {min($x0, $llx)}] [expr {min($y0, $lly)}] \
                [expr {max($x1, $urx)}] [expr {max($y1, $ury)}]]
        }
    }
    lassign $ring x0 y0 x1 y1
    set wells [lmap well [plan_boxes $plan nwell] {
        lassign $well llx lly urx ury
        lmap margin [list [expr {$x0 - $llx}] [expr {$y0 - $lly}] [expr {$urx - $x1}] [expr {$ury - $y1}]] {
            format %.3f $margin
        }
    }]
    return [list $taps $wells]
}

# each device's diffusion centre after its move, against the plan's row
proc placed_centres {name} {
    set devices [read_devices [file join $::fixtures $name.devices]]
    set params [pantile::gen::switch_check [dict get $::switch_sets $name]]
    set plan [pantile::gen::switch_plan $params $devices]
    set row [pantile::gen::switch_row $params $devices]
    set levels [pantile::gen::switch_levels $params $devices]

    set wrong {}
    dict for {device probed} $devices {
        lassign [dict get $plan moves [dict get $probed instance]] dx dy
        set placed [list \
            [pantile::gen::snap [expr {[dict get $probed x] + [pantile::gen::snap $dx]}]] \
            [pantile::gen::snap [expr {[dict get $probed y] + [pantile::gen::snap $dy]}]]]
        set wanted [list [pantile::gen::snap [dict get $row $device x]] \
            [pantile::gen::snap [dict get $levels y]]]
        if {$placed ne $wanted} {
            lappend wrong "$device at $placed, row has $wanted"
        }
    }
    return $wrong
}

test switch-fixture-1 {each fixture says it is generated, and from the parameters used here} -body {
    lmap name [dict keys $switch_sets] {
        set channel [open [file join $fixtures $name.devices]]
        set first [gets $channel]
        set second [gets $channel]
        close $channel
        list [string match "# generated by tests/cases/switch/probe_devices.tcl*do not edit by hand*" $first] \
            [expr {$second eq "# probed with [dict get $switch_sets $name]"}]
    }
} -result {{1 1} {1 1}}

test switch-fixture-2 {a missing fixture fails and is named} -body {
    read_devices [file join $fixtures nothing.devices]
} -returnCodes error -match glob -result "switch fixture: cannot read */nothing.devices (*no such file*)"

test switch-fixture-3 {a garbled fixture fails} -setup {
    set path [makeFile "# probed by hand\ndummy_d \{instance xdummy_d\nmain" garbled.devices $scratch]
} -body {
    read_devices $path
} -cleanup {
    removeFile garbled.devices $scratch
} -returnCodes error -match glob -result "switch fixture: */garbled.devices is not a dictionary of devices"

test switch-fixture-4 {a fixture without the switch fails} -setup {
    set path [makeFile "dummy_d {} dummy_s {}" no_main.devices $scratch]
} -body {
    read_devices $path
} -cleanup {
    removeFile no_main.devices $scratch
} -returnCodes error -match glob -result "switch fixture: */no_main.devices has no device main"

test switch-demo-1 {the demo outline} -body {
    dict get [fixture_plan demo] outline
} -result {0.000 0.000 4.720 3.540}

test switch-demo-2 {the demo pins are those Magic drew} -body {
    dict get [fixture_plan demo] pins
} -result {D {metal2 0.800 2.950 2.270 3.250} S {metal2 2.450 0.290 3.920 0.590} G {metal1 1.640 2.350 3.080 2.580} GD {metal1 0.430 2.720 4.290 2.950} B {metal1 0.000 0.000 4.720 0.290}}

test switch-grid-1 {every demo shape and pin is on the grid} -body {
    off_grid [fixture_plan demo]
} -result {}

test switch-grid-2 {every pfet_nf3 shape and pin is on the grid} -body {
    off_grid [fixture_plan pfet_nf3]
} -result {}

test switch-via-1 {one via1 on each demo contact column, inside metal1 and metal2} -body {
    via_report demo
} -result {6 {} {}}

test switch-via-2 {one via1 on each pfet_nf3 contact column, inside metal1 and metal2} -body {
    via_report pfet_nf3
} -result {12 {} {}}

test switch-apart-1 {demo drain and source metal2 stay apart} -body {
    metal2_groups demo
} -result {shared 0 stray 0}

test switch-apart-2 {pfet_nf3 drain and source metal2 stay apart} -body {
    metal2_groups pfet_nf3
} -result {shared 0 stray 0}

test switch-ring-1 {an nfet ring is p+ tap with no n-well} -body {
    ring_margins demo
} -result {psd {}}

test switch-ring-2 {a pfet ring is n+ tap in an n-well 0.18 um larger on every side} -body {
    ring_margins pfet_nf3
} -result {nsd {{0.180 0.180 0.180 0.180}}}

test switch-move-1 {the demo moves land each diffusion centre on the row} -body {
    placed_centres demo
} -result {}

test switch-move-2 {the pfet_nf3 moves land each diffusion centre on the row} -body {
    placed_centres pfet_nf3
} -result {}

test switch-gate-1 {a switch without its bottom poly contact stops} -body {
    set devices [read_devices [file join $fixtures demo.devices]]
    dict set devices main bottom {}
    fixture_plan demo $devices
} -returnCodes error -result {switch: the kit drew the switch without gate contacts on both ends}

test switch-gate-2 {a switch without its top poly contact stops} -body {
    set devices [read_devices [file join $fixtures pfet_nf3.devices]]
    dict set devices main top {}
    fixture_plan pfet_nf3 $devices
} -returnCodes error -result {switch: the kit drew the switch without gate contacts on both ends}

rename pantile::gen::switch_draw {}
rename pantile::gen::switch_draw_magic pantile::gen::switch_draw
foreach name {switch_try switch_stop switch_pass switch_drawn read_devices fixture_plan
        plan_boxes encloses off_grid via_report metal2_groups ring_margins placed_centres} {
    rename $name {}
}
cleanupTests
