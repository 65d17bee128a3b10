package require tcltest 2
namespace import -force ::tcltest::*

set gen_dir [file normalize [file join [file dirname [info script]] .. .. gen]]
source [file join $gen_dir common.tcl]
source [file join $gen_dir switch.tcl]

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

test switch-dummy-3 {half of 0.83 um falls under the model minimum} -body {
    switch_stop {w 0.83} {*dummy_w = 0.41 um*model minimum 0.42 um*}
} -result stopped

test switch-dummy-4 {half of 0.6 um falls under the model minimum} -body {
    switch_stop {w 0.6} {*dummy_w = 0.30 um*model minimum 0.42 um*}
} -result stopped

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

test switch-check-1 {the check alone wants every parameter} -body {
    list [catch {pantile::gen::switch_check {device nfet_01v8 w 0.84}} message] $message
} -result {1 {switch: parameter l is missing}}

test switch-check-2 {the check alone refuses an unknown parameter} -body {
    set params [dict set [pantile::gen::switch_defaults] colour red]
    list [catch {pantile::gen::switch_check $params} message] $message
} -result {1 {switch: unknown parameter 'colour' (accepted: device, w, l, nf, dummy_w, tap_width)}}

rename pantile::gen::switch_draw {}
rename pantile::gen::switch_draw_magic pantile::gen::switch_draw
rename switch_try {}
rename switch_stop {}
rename switch_pass {}
rename switch_drawn {}
cleanupTests
