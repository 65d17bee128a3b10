package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]
source [file join $root tests cases params sets.tcl]

proc params_result {generator params} {
    if {[catch {pantile::gen::${generator}_params $params} message]} {
        return $message
    }
    return ""
}

# every bound of every table, on it and one step past it
foreach {generator name params message} $params_sets {
    test params-$generator-$name "$generator: [string map {_ { }} $name]" -body {
        params_result $generator $params
    } -result $message
}

test params-sets-1 {every generator has its bounds listed} -body {
    set counts [dict create]
    foreach {generator name params message} $params_sets {
        dict incr counts $generator
    }
    lsort [dict keys $counts]
} -result {ccpair guardring mimarray pnparray resstring switch}

# a plan is made without Magic for every generator but the switch, whose
# devices come from the kit
test params-plan-1 {every set that the check takes is planned} -body {
    set refused {}
    foreach {generator name params message} $params_sets {
        if {$generator eq "switch" || $message ne ""} {
            continue
        }
        set checked [pantile::gen::${generator}_params $params]
        if {[catch {pantile::gen::${generator}_plan $checked} problem]} {
            lappend refused "$generator $name: $problem"
        }
    }
    set refused
} -result {}

# switch: steps and defaults
test params-switch-step-1 {a tap width on the 0.005 um grid is taken} -body {
    lmap width {0.785 0.305 0.295} {
        dict get [pantile::gen::switch_params [list tap_width $width]] tap_width
    }
} -result {0.785 0.305 0.295}

test params-switch-step-2 {dummy_w keeps the 0.01 um device step} -body {
    params_result switch {w 2.0 dummy_w 0.505}
} -result {switch: dummy_w = 0.505 um is off the 0.01 um drawing step}

test params-switch-default-1 {the dummies are never narrower than the model minimum} -body {
    lmap w {0.42 0.5 0.6 0.83 0.84 0.85 0.86 1.0 10.0} {
        dict get [pantile::gen::switch_params [list w $w]] dummy_w
    }
} -result {0.420 0.420 0.420 0.420 0.420 0.420 0.430 0.500 5.000}

test params-switch-default-2 {the default holds for a pfet} -body {
    dict get [pantile::gen::switch_params {device pfet_01v8 w 0.6}] dummy_w
} -result 0.420

test params-switch-default-3 {no documented w is refused for its default dummies} -body {
    set refused {}
    for {set steps 42} {$steps <= 1000} {incr steps} {
        set w [format %.2f [expr {$steps / 100.0}]]
        if {[catch {pantile::gen::switch_params [list w $w]} message]} {
            lappend refused $message
        }
    }
    set refused
} -result {}

test params-switch-default-4 {a dummy width that is given is kept} -body {
    dict get [pantile::gen::switch_params {w 0.6 dummy_w 0.5}] dummy_w
} -result 0.500

# resstring: the opening limit comes from the plan's own frame
test params-resstring-opening-1 {the check refuses what the plan's ring would} -body {
    set params {width 5.73 length 50 segments 64 spacing 10 tap_width 5}
    set checked [dict merge [pantile::gen::resstring_defaults] $params]
    list [catch {pantile::gen::resstring_plan $checked} plan] $plan \
        [params_result resstring $params]
} -result {1 {guardring: box width = 1029.140 um is above the maximum 1000.0 um} {resstring: segments = 64, width = 5.73 um and spacing = 10.000 um make the ring's opening 1029.140 um wide, above the maximum 1000.0 um}}

test params-resstring-opening-2 {the widest string that fits is planned with its ring} -body {
    set plan [pantile::gen::resstring_plan [pantile::gen::resstring_params \
        {width 5.73 length 50 segments 64 spacing 9.55 tap_width 5}]]
    lindex [dict get $plan features] 0
} -result {ring p 0.000 0.000 1009.890 65.120 5.000 0.500}

test params-resstring-opening-3 {every string of the narrowest width fits} -body {
    params_result resstring {width 0.35 segments 64 spacing 10}
} -result {}

# ccpair: the smallest finger count
test params-ccpair-fingers-1 {two fingers cannot be common-centroid over any row count} -body {
    lmap rows {1 2 3 4 5 6 7 8} {
        catch {pantile::gen::ccpair_pattern_check 2 $rows}
    }
} -result {1 1 1 1 1 1 1 1}

test params-ccpair-fingers-2 {exactly the multiples of 4 have a row count that balances} -body {
    set balanced {}
    set lonely {}
    for {set fingers 4} {$fingers <= 64} {incr fingers 2} {
        set found 0
        for {set rows 1} {$rows <= 8} {incr rows} {
            if {![catch {pantile::gen::ccpair_pattern_check $fingers $rows}]} {
                set found 1
            }
        }
        if {$found} {
            lappend balanced [expr {$fingers % 4}]
        } else {
            lappend lonely [expr {$fingers % 4}]
        }
    }
    list [lsort -unique $balanced] [llength $balanced] [lsort -unique $lonely] [llength $lonely]
} -result {0 16 2 15}

# missing and garbled input, for every generator
foreach generator {switch mimarray guardring ccpair resstring pnparray} {
    set first [lindex [dict keys [pantile::gen::${generator}_defaults]] 0]

    test params-$generator-input-1 "$generator: parameters that are no dictionary stop" -body {
        params_result $generator {w}
    } -result "$generator: parameters must be a dictionary of name and value, got 'w'"

    test params-$generator-input-2 "$generator: an unknown parameter stops" -body {
        string match "$generator: unknown parameter 'colour' (accepted: *)" \
            [params_result $generator {colour red}]
    } -result 1

    test params-$generator-input-3 "$generator: an empty value is missing" -body {
        params_result $generator [list $first {}]
    } -result "$generator: parameter $first is missing"

    test params-$generator-input-4 "$generator: the check alone wants every parameter" -body {
        list [catch {pantile::gen::${generator}_check {}} message] $message
    } -result [list 1 "$generator: parameter $first is missing"]
}

test params-input-5 {a garbled number stops with its name} -body {
    list [params_result switch {tap_width 0.3x}] [params_result resstring {spacing 1e}] \
        [params_result pnparray {pitch ..5}] [params_result ccpair {l 0x1}] \
        [params_result guardring {width NaN}] [params_result mimarray {column_gap 0.8q rows 1 columns 1 map A}]
} -result {{switch: tap_width = '0.3x' is not a number} {resstring: spacing = '1e' is not a number} {pnparray: pitch = '..5' is not a number} {ccpair: l = '0x1' is not a number} {guardring: width = 'NaN' is not a number} {mimarray: column_gap = '0.8q' is not a number}}

cleanupTests
