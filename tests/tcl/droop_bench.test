package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests tcl bench_deck.tcl]

exec make -s -C $root build/netlist/tb_droop.spice

namespace eval droop_bench {
    variable root $::root
    variable deck [file join $root build netlist tb_droop.spice]
    variable limits [file join $root signoff sampler.limits.toml]
    variable signoff [file join $root signoff sampler.toml]
    variable scratch [file join $root build test droop_bench]
    variable corner [bench_deck::corner $limits tt]
    variable defaults {hold 100e-15 ron 100 leak_p {} leak_n {} couple 0}
    variable figures {droop_plus_mv droop_minus_mv droop_mv step_plus_mv step_minus_mv step_error_mv
        switched_up_mv switched_down_mv switched_mv}

    foreach name {vdd vcm fs t_track t_read r_source c_load} {
        variable $name [dict get $corner $name]
    }
    variable full [expr {[dict get $corner vid_pp] / 2.0}]
    variable early [bench_deck::deck_param $deck early]
    variable late [expr {$early + $t_read}]
    # the square wave switches halfway between a hold edge and the next track edge
    variable switch_time [expr {(1.0 / $fs - $t_track - [bench_deck::deck_param $deck tedge]) / 2.0}]
}
file delete -force $droop_bench::scratch
file mkdir $droop_bench::scratch

# each half a switch closed while TRACK is high and a hold capacitor, with an optional
# leak {resistance node} and a coupling capacitor from the opposite input
proc droop_bench::standin {options} {
    variable vdd
    dict with options {}
    set text ".subckt sampler VDD VSS INP INN OUTP OUTN TRACK\n"
    append text ".model hold_switch sw vt=[expr {$vdd / 2.0}] vh=1e-4 ron=$ron roff=1e15\n"
    append text "sp INP OUTP TRACK VSS hold_switch\nsn INN OUTN TRACK VSS hold_switch\n"
    append text "chp OUTP VSS $hold\nchn OUTN VSS $hold\n"
    foreach half {p n} output {OUTP OUTN} {
        if {[set leak_$half] ne ""} {
            lassign [set leak_$half] resistance node
            append text "rl$half $output $node $resistance\n"
        }
    }
    if {$couple > 0} {
        append text "ccp INN OUTP $couple\nccn INP OUTN $couple\n"
    }
    append text ".ends\n"
}

proc droop_bench::run {name options} {
    variable deck
    variable corner
    variable scratch
    variable figures
    variable defaults
    set options [dict merge $defaults $options]
    set cards [bench_deck::params $corner][standin $options][bench_deck::body $deck]
    set output [bench_deck::run [file join $scratch $name] "droop deck on $name" $cards]
    set result {}
    foreach figure $figures {
        dict set result $figure [bench_deck::printed $output $figure]
    }
    return $result
}

# hand values

# a leak to ground on both halves decays the held difference itself
proc droop_bench::leak_droop {resistance} {
    variable defaults
    variable full
    variable r_source
    variable c_load
    variable early
    variable t_read
    set tau [expr {$resistance * ([dict get $defaults hold] + $c_load)}]
    set series [expr {[dict get $defaults ron] + $r_source}]
    set held [expr {$full * $resistance / ($resistance + $series) * exp(-$early / $tau)}]
    expr {1e3 * $held * (1.0 - exp(-$t_read / $tau))}
}

# change of one held output over the read window, in V: the track leaves the divider of
# the leak and ron plus r_source, the leak then pulls toward its node, and a step of the
# opposite input at switch_time couples in and decays with the same time constant
proc droop_bench::half_change {options half input opposite_step} {
    variable defaults
    variable vdd
    variable r_source
    variable c_load
    variable early
    variable late
    variable t_read
    variable switch_time
    set options [dict merge $defaults $options]
    set capacitance [expr {[dict get $options hold] + $c_load + [dict get $options couple]}]
    set coupled [expr {[dict get $options couple] / $capacitance * $opposite_step}]
    set leak [dict get $options leak_$half]
    if {$leak eq ""} {
        return $coupled
    }
    lassign $leak resistance node
    set target [expr {$node eq "VDD" ? $vdd : 0.0}]
    set series [expr {[dict get $options ron] + $r_source}]
    set tau [expr {$resistance * $capacitance}]
    set held [expr {($input - $target) * $resistance / ($resistance + $series) * exp(-$early / $tau)}]
    expr {$held * (exp(-$t_read / $tau) - 1.0) + $coupled * exp(-($late - $switch_time) / $tau)}
}

# droop and switched figures in mV; the input of the P half sits at vcm + DIFF / 2, and
# a step of DIFF moves INP by step and INN by -step
proc droop_bench::hand_hold {options} {
    variable vcm
    variable full
    set high [expr {$vcm + $full / 2.0}]
    set low [expr {$vcm - $full / 2.0}]
    set result {}
    foreach {name p_input n_input step} [list droop_plus_mv $high $low 0.0 droop_minus_mv $low $high 0.0 \
            switched_up_mv $low $high $full switched_down_mv $high $low [expr {-$full}]] {
        set p_change [half_change $options p $p_input [expr {-$step}]]
        set n_change [half_change $options n $n_input $step]
        dict set result $name [expr {1e3 * ($p_change - $n_change)}]
    }
    return $result
}

# held difference after the track of each period 0 to 8; the operating point leaves each
# output at its input because the switch is open at time zero
proc droop_bench::held_after_tracks {ron} {
    variable defaults
    variable full
    variable r_source
    variable c_load
    variable t_track
    set tau [expr {($ron + $r_source) * ([dict get $defaults hold] + $c_load)}]
    set residue [expr {exp(-$t_track / $tau)}]
    set held $full
    set result {}
    foreach sign {1 1 1 -1 -1 -1 1 -1 1} {
        set target [expr {$sign * $full}]
        set held [expr {$target + ($held - $target) * $residue}]
        lappend result $held
    }
    return $result
}

proc droop_bench::hand_steps {ron} {
    set held [held_after_tracks $ron]
    set plus [expr {1e3 * ([lindex $held 8] - [lindex $held 2])}]
    set minus [expr {1e3 * ([lindex $held 7] - [lindex $held 5])}]
    dict create step_plus_mv $plus step_minus_mv $minus step_error_mv [expr {max(abs($plus), abs($minus))}]
}

proc droop_bench::step_error {ron} {
    dict get [hand_steps $ron] step_error_mv
}

proc droop_bench::switched {couple} {
    variable full
    variable c_load
    variable defaults
    expr {1e3 * 2.0 * $full * $couple / ([dict get $defaults hold] + $c_load + $couple)}
}

# the value between low and high at which a monotonic hand figure reaches target
proc droop_bench::solve {command low high target} {
    set rising [expr {[{*}$command $high] > [{*}$command $low]}]
    for {set count 0} {$count < 100} {incr count} {
        set middle [expr {sqrt($low * $high)}]
        if {([{*}$command $middle] < $target) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

# which of two signed figures is larger in magnitude, and whether the deck's figure is that magnitude
proc droop_bench::larger {run first second total} {
    set a [dict get $run $first]
    set b [dict get $run $second]
    set winner [expr {abs($a) > abs($b) ? $first : $second}]
    list $winner [bench_deck::near [dict get $run $total] [expr {max(abs($a), abs($b))}] 1e-4]
}

test droop-bench-1 {a leak to ground on both halves droops both signs alike, by the decay of the held difference} -body {
    set run [droop_bench::run leak_both {leak_p {60e6 VSS} leak_n {60e6 VSS}}]
    set hand [droop_bench::leak_droop 60e6]
    set plus [dict get $run droop_plus_mv]
    set minus [dict get $run droop_minus_mv]
    list [bench_deck::near [expr {abs($plus)}] [expr {abs($minus)}] 1e-3] [expr {$plus < 0 && $minus > 0}] \
        [bench_deck::near [dict get $run droop_mv] $hand 0.01] [format %.4f $hand]
} -result {1 1 1 0.5076}

# the P output sits at vcm + 0.2 V for the plus droop and at vcm - 0.2 V for the minus one,
# so a leak to ground moves it more in the plus case and a leak to VDD in the minus case
test droop-bench-2 {a leak on the P half alone droops the two signs apart, and the larger one is droop_mv} -body {
    set result {}
    foreach {name node} {leak_p_ground VSS leak_p_vdd VDD} {
        set options [list leak_p [list 150e6 $node]]
        set run [droop_bench::run $name $options]
        set hand [droop_bench::hand_hold $options]
        foreach figure {droop_plus_mv droop_minus_mv} {
            lappend result [bench_deck::near [dict get $run $figure] [dict get $hand $figure] 0.02]
        }
        lappend result {*}[droop_bench::larger $run droop_plus_mv droop_minus_mv droop_mv]
    }
    return $result
} -result {1 1 droop_plus_mv 1 1 1 droop_minus_mv 1}

test droop-bench-3 {a leak sized for 1% past the droop row reads past it, and 1% inside reads inside} -body {
    set limit [bench_deck::limit $droop_bench::limits droop.droop_mv max]
    set result {}
    foreach {name factor} {leak_past 1.01 leak_inside 0.99} {
        set resistance [droop_bench::solve droop_bench::leak_droop 1e6 1e12 [expr {$factor * $limit}]]
        set run [droop_bench::run $name [list leak_p [list $resistance VSS] leak_n [list $resistance VSS]]]
        lappend result [expr {[dict get $run droop_mv] > $limit}]
    }
    return $result
} -result {1 0}

# a rise of DIFF lowers INN, which pulls OUTP down, and raises INP, which pushes OUTN up,
# so the coupled change is against the input and switched_up_mv is negative
test droop-bench-4 {coupling from the opposite input moves the held value by 0.8 V Cc / (C + c_load + Cc) against the input} -body {
    set run [droop_bench::run coupling {couple 0.1e-15}]
    set hand [droop_bench::switched 0.1e-15]
    list [bench_deck::near [dict get $run switched_mv] $hand 0.01] \
        [expr {[dict get $run switched_up_mv] < 0}] [expr {[dict get $run switched_down_mv] > 0}] \
        [expr {[dict get $run droop_mv] < 1e-3}] [format %.4f $hand]
} -result {1 1 1 1 0.7612}

test droop-bench-5 {coupling sized for 1% past the switched row reads past it, and 1% inside reads inside} -body {
    set limit [bench_deck::limit $droop_bench::signoff droop.switched_mv max]
    set result {}
    foreach {name factor} {coupling_past 1.01 coupling_inside 0.99} {
        set couple [droop_bench::solve droop_bench::switched 1e-18 1e-12 [expr {$factor * $limit}]]
        set run [droop_bench::run $name [list couple $couple]]
        lappend result [expr {[dict get $run switched_mv] > $limit}]
    }
    return $result
} -result {1 0}

# a step falls short of the DC value it is compared with, so a step up reads negative
test droop-bench-6 {a slow switch leaves a step error of 0.8 V exp(-t_track / tau)} -body {
    set run [droop_bench::run slow {ron 4400}]
    set tau [expr {(4400 + $droop_bench::r_source) * ([dict get $droop_bench::defaults hold] + $droop_bench::c_load)}]
    set hand [expr {1e3 * 2.0 * $droop_bench::full * exp(-$droop_bench::t_track / $tau)}]
    list [bench_deck::near [dict get $run step_error_mv] $hand 0.03] \
        [expr {[dict get $run step_plus_mv] < 0}] [expr {[dict get $run step_minus_mv] > 0}] \
        [expr {[dict get $run droop_mv] < 1e-3}] [format %.3f $hand]
} -result {1 1 1 1 4.029}

test droop-bench-7 {a switch slow enough for a step error 5% past the step row reads past it} -body {
    set limit [bench_deck::limit $droop_bench::signoff droop.step_error_mv max]
    set ron [droop_bench::solve droop_bench::step_error 100 1e5 [expr {1.05 * $limit}]]
    set figure [dict get [droop_bench::run slow_past [list ron $ron]] step_error_mv]
    list [expr {$figure > $limit}] [bench_deck::near $figure [expr {1.05 * $limit}] 0.03]
} -result {1 1}

# the P output moves with its leak by an amount set by where it is held, while the
# coupled change has one size for both directions, so the sum differs by direction
test droop-bench-8 {a leak on the P half with coupling switches the two directions apart, and the larger one is switched_mv} -body {
    set result {}
    foreach {name node} {coupling_leak_ground VSS coupling_leak_vdd VDD} {
        set options [list leak_p [list 250e6 $node] couple 0.1e-15]
        set run [droop_bench::run $name $options]
        set hand [droop_bench::hand_hold $options]
        foreach figure {switched_up_mv switched_down_mv} {
            lappend result [bench_deck::near [dict get $run $figure] [dict get $hand $figure] 0.02]
        }
        lappend result {*}[droop_bench::larger $run switched_up_mv switched_down_mv switched_mv]
    }
    return $result
} -result {1 1 switched_up_mv 1 1 1 switched_down_mv 1}

# with a residue of a quarter per track, period 8 carries more of the history of the
# square wave than period 7 does, so the step up is the larger one
test droop-bench-9 {a very slow switch leaves unequal step errors, and the larger one is step_error_mv} -body {
    set capacitance [expr {[dict get $droop_bench::defaults hold] + $droop_bench::c_load}]
    set ron [expr {$droop_bench::t_track / log(4.0) / $capacitance - $droop_bench::r_source}]
    set run [droop_bench::run slow_quarter [list ron $ron]]
    set hand [droop_bench::hand_steps $ron]
    set result {}
    foreach figure {step_plus_mv step_minus_mv} {
        lappend result [bench_deck::near [dict get $run $figure] [dict get $hand $figure] 0.02]
    }
    lappend result {*}[droop_bench::larger $run step_plus_mv step_minus_mv step_error_mv]
} -result {1 1 step_plus_mv 1}

cleanupTests
