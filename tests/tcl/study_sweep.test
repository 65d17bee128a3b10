package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study sweep.tcl]
set study_scratch [file join $root build test study_sweep]
file delete -force $study_scratch
file mkdir $study_scratch

proc study_file {name text} {
    set path [file join $::study_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# flat below 5 fF, falling as 1/C up to the upper break, then as C^-0.3
proc study_curve {upper} {
    set sigmas {}
    foreach capacitance $study::grid {
        if {$capacitance < 5} {
            lappend sigmas 1e-3
        } elseif {$capacitance <= $upper} {
            lappend sigmas [expr {1e-3 * 5.0 / $capacitance}]
        } else {
            lappend sigmas [expr {1e-3 * 5.0 / $upper * pow($capacitance / double($upper), -0.3)}]
        }
    }
    return [list $study::grid $sigmas]
}

proc study_corner {name process temp args} {
    return [dict merge [dict create name $name process $process vdd 1.8 temp $temp res nom cap nom \
        vcm 0.9 r_source 100.0 c_load 5e-15 t_track 2.5e-9 t_read 8e-9] $args]
}

# on-resistance falls as 1/W, so its product with the width is the same at
# every width and the value at 0.84 um is exactly ron
proc study_kit {ron} {
    return [dict create widths {0.42 0.84 1.68} length 0.15 boost 0.85 \
        ron_boost [list [expr {2.0 * $ron}] $ron [expr {$ron / 2.0}]] \
        ron_plain [list [expr {4.0 * $ron}] [expr {2.0 * $ron}] $ron] \
        vth_boost {0.50 0.50 0.50} vth_plain {0.60 0.60 0.60} \
        cj {0.5 1.0 2.0} cov {0.05 0.1 0.2} cox 8.0 mim_ca 2.0 mim_dw 0.1 \
        avt {0.005 0.005 0.005} awl 0.01 aov 0.01 amim 0.03]
}

# largest whole fF at which the 0.84 um switch reaches 1 GHz: the hold
# capacitance plus its wiring, c_load and the node (two cj at W, four cj and
# four cov at W/2, one cov at W) within 1 / (2 pi (ron + r_source) 1 GHz)
proc study_hand_choice {ron wiring} {
    set node [expr {2 * 1.0 + 4 * 0.5 + 4 * 0.05 + 0.1}]
    set total [expr {1e15 / (2 * acos(-1) * ($ron + 100.0) * 1e9)}]
    return [expr {int(floor(($total - 5.0 - $node) / (1.0 + $wiring)))}]
}

# knee
test study-knee-1 {a three-regime curve has its knee at the upper break} -body {
    lassign [study_curve 100] capacitances sigmas
    set knee [study::knee $capacitances $sigmas]
    expr {abs($knee / 100.0 - 1.0) < 0.05}
} -result 1

test study-knee-2 {reversed and shuffled points give the same knee} -body {
    lassign [study_curve 100] capacitances sigmas
    set count [llength $capacitances]
    set shuffled_c {}
    set shuffled_s {}
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$index * 13 % $count}]
        lappend shuffled_c [lindex $capacitances $from]
        lappend shuffled_s [lindex $sigmas $from]
    }
    set knee [study::knee $capacitances $sigmas]
    list [expr {[study::knee [lreverse $capacitances] [lreverse $sigmas]] == $knee}] \
        [expr {[study::knee $shuffled_c $shuffled_s] == $knee}]
} -result {1 1}

test study-knee-3 {the knee follows an upper break at 300 fF} -body {
    lassign [study_curve 300] capacitances sigmas
    set knee [study::knee $capacitances $sigmas]
    expr {abs($knee / 300.0 - 1.0) < 0.05}
} -result 1

test study-knee-4 {five points are refused} -body {
    study::knee {1 2 5 10 20} {1 1 0.5 0.25 0.2}
} -returnCodes error -match glob -result {knee: six points are needed, not 5}

test study-knee-5 {six points are accepted} -body {
    string is double -strict [study::knee {1 2 5 10 20 40} {1 1 0.5 0.25 0.2 0.16}]
} -result 1

test study-knee-6 {a zero sigma is refused} -body {
    study::knee {1 2 5 10 20 40} {1 1 0.5 0 0.2 0.16}
} -returnCodes error -match glob -result {knee: * not two positive numbers}

test study-knee-7 {a negative sigma is refused} -body {
    study::knee {1 2 5 10 20 40} {1 1 0.5 0.25 -0.2 0.16}
} -returnCodes error -match glob -result {knee: * not two positive numbers}

test study-knee-8 {a zero capacitance is refused} -body {
    study::knee {0 2 5 10 20 40} {1 1 0.5 0.25 0.2 0.16}
} -returnCodes error -match glob -result {knee: * not two positive numbers}

test study-knee-9 {a negative capacitance is refused} -body {
    study::knee {1 2 5 -10 20 40} {1 1 0.5 0.25 0.2 0.16}
} -returnCodes error -match glob -result {knee: * not two positive numbers}

test study-knee-10 {a word among the sigmas is refused} -body {
    study::knee {1 2 5 10 20 40} {1 1 0.5 0.25x 0.2 0.16}
} -returnCodes error -match glob -result {knee: * not two positive numbers}

test study-knee-11 {more capacitances than sigmas are refused} -body {
    study::knee {1 2 5 10 20 40 80} {1 1 0.5 0.25 0.2 0.16}
} -returnCodes error -match glob -result {knee: 7 capacitances for 6 sigmas}

test study-knee-12 {more sigmas than capacitances are refused} -body {
    study::knee {1 2 5 10 20 40} {1 1 0.5 0.25 0.2 0.16 0.1}
} -returnCodes error -match glob -result {knee: 6 capacitances for 7 sigmas}

# sigma
test study-sigma-1 {sample sigma of four values} -body {
    expr {abs([study::sigma {1 2 3 4}] / sqrt(5.0 / 3.0) - 1.0) < 1e-12}
} -result 1

test study-sigma-2 {two equal values give zero} -body {
    study::sigma {0.5 0.5}
} -result 0.0

test study-sigma-3 {one value is refused} -body {
    study::sigma {1.0}
} -returnCodes error -match glob -result {a sigma needs two values or more, not 1}

test study-sigma-4 {no value is refused} -body {
    study::sigma {}
} -returnCodes error -match glob -result {a sigma needs two values or more, not 0}

# offsets from the meas lines of a log
set study_log_head "\nNote: No compatibility mode selected!\n\n\nCircuit: * offset\n\nNo. of Data Rows : 1114\n"
set study_log_tail "Note: Simulation executed from .control section \n"

test study-offsets-1 {each pair gives p minus n} -body {
    set log [study_file good.log "$study_log_head[join {
        {p0                  =  7.608113e-01}
        {n0                  =  7.598113e-01}
        {p1                  =  8.350000e-01}
        {n1                  =  8.372500e-01}
    } \n]\n$study_log_tail"]
    lmap offset [study::offsets $log 2] {format %.4e $offset}
} -result {1.0000e-03 -2.2500e-03}

test study-offsets-2 {a missing n1 is refused} -body {
    study::offsets [study_file missing.log "$study_log_head[join {
        {p0                  =  7.608113e-01}
        {n0                  =  7.598113e-01}
        {p1                  =  8.350000e-01}
    } \n]\n$study_log_tail"] 2
} -returnCodes error -match glob -result {*missing.log: no n1 in the output}

test study-offsets-3 {a garbled value is refused} -body {
    study::offsets [study_file garbled.log "$study_log_head[join {
        {p0                  =  7.6x}
        {n0                  =  7.598113e-01}
        {p1                  =  8.350000e-01}
        {n1                  =  8.372500e-01}
    } \n]\n$study_log_tail"] 2
} -returnCodes error -match glob -result {*garbled.log: p0 is '7.6x', not a finite number}

test study-offsets-4 {nan is refused} -body {
    study::offsets [study_file nan.log "$study_log_head[join {
        {p0                  =  7.608113e-01}
        {n0                  =  7.598113e-01}
        {p1                  =  8.350000e-01}
        {n1                  =  nan}
    } \n]\n$study_log_tail"] 2
} -returnCodes error -match glob -result {*nan.log: n1 is 'nan', not a finite number}

test study-offsets-5 {a duplicated p0 is refused} -body {
    study::offsets [study_file twice.log "$study_log_head[join {
        {p0                  =  7.608113e-01}
        {n0                  =  7.598113e-01}
        {p0                  =  7.608113e-01}
        {p1                  =  8.350000e-01}
        {n1                  =  8.372500e-01}
    } \n]\n$study_log_tail"] 2
} -returnCodes error -match glob -result {*twice.log: p0 is printed twice}

test study-offsets-6 {an Error line is refused} -body {
    study::offsets [study_file error.log "$study_log_head[join {
        {Error: measure  p1  :  out of interval}
        {p0                  =  7.608113e-01}
        {n0                  =  7.598113e-01}
        {p1                  =  8.350000e-01}
        {n1                  =  8.372500e-01}
    } \n]\n$study_log_tail"] 2
} -returnCodes error -match glob -result {*error.log: ngspice reported 'Error: measure*'}

test study-offsets-7 {a missing log is refused} -body {
    study::offsets [file join $study_scratch absent.log] 2
} -returnCodes error -match glob -result {cannot read *absent.log}

# the document's corners
set study_corners [list \
    [study_corner ff_cold ff -40.0] \
    [study_corner ss_hot ss 125.0] \
    [study_corner ff_hot ff 125.0] \
    [study_corner tt tt 27.0] \
    [study_corner ss_cold ss -40.0]]

test study-named-1 {the corners are picked by process and temperature} -body {
    lmap corner [study::named_corners $study_corners] {dict get $corner name}
} -result {ss_cold tt ff_hot}

test study-named-2 {the whole corner is returned} -body {
    lindex [study::named_corners $study_corners] 2
} -result [study_corner ff_hot ff 125.0]

test study-named-3 {a list without ff at 125 C is refused} -body {
    study::named_corners [lmap corner $study_corners {
        if {[dict get $corner name] eq "ff_hot"} {
            continue
        }
        set corner
    }]
} -returnCodes error -match glob -result {*no corner at ff and 125 C}

# options
test study-options-1 {defaults} -body {
    study::options {}
} -result [dict create -limits signoff/sampler.limits.toml -work build/study -cores [exec nproc] -pairs 40]

test study-options-2 {given values replace the defaults} -body {
    study::options {-pairs 2 -cores 1 -work build/test/study_sweep/work}
} -result {-limits signoff/sampler.limits.toml -work build/test/study_sweep/work -cores 1 -pairs 2}

test study-options-3 {an unknown option is refused} -body {
    study::options {-seed 5}
} -returnCodes error -match glob -result {unknown option -seed*}

test study-options-4 {an odd argument count is refused} -body {
    study::options {-pairs 40 -cores}
} -returnCodes error -match glob -result {expected option value pairs*}

test study-options-5 {one pair is refused} -body {
    study::options {-pairs 1}
} -returnCodes error -match glob -result {-pairs must be a whole number (2 or more), not '1'}

test study-options-6 {zero cores are refused} -body {
    study::options {-cores 0}
} -returnCodes error -match glob -result {-cores must be a whole number (1 or more), not '0'}

test study-options-7 {a word for the cores is refused} -body {
    study::options {-cores abc}
} -returnCodes error -match glob -result {-cores must be a whole number (1 or more), not 'abc'}

# the choice of hold capacitance
set study_fast [study_kit 1000.0]
set study_slow [study_kit 1200.0]

test study-choose-1 {one corner: the hand value from the bandwidth} -body {
    study::choose [dict create tt $study_fast] $study_fast \
        [dict create tt [study_corner tt tt 27.0]] 0.0
} -result [list [study_hand_choice 1000.0 0.0] tt]

test study-choose-2 {the slower corner is named, given last} -body {
    study::choose [dict create fast $study_fast slow $study_slow] $study_fast \
        [dict create fast [study_corner fast tt 27.0] slow [study_corner slow ss -40.0]] 0.0
} -result [list [study_hand_choice 1200.0 0.0] slow]

test study-choose-3 {the slower corner is named, given first} -body {
    study::choose [dict create slow $study_slow fast $study_fast] $study_fast \
        [dict create slow [study_corner slow ss -40.0] fast [study_corner fast tt 27.0]] 0.0
} -result [list [study_hand_choice 1200.0 0.0] slow]

test study-choose-4 {two corners that fail together are both named} -body {
    study::choose [dict create slow_b $study_slow fast $study_fast slow_a $study_slow] $study_fast \
        [dict create slow_b [study_corner slow_b ss 125.0] fast [study_corner fast tt 27.0] \
            slow_a [study_corner slow_a ss -40.0]] 0.0
} -result [list [study_hand_choice 1200.0 0.0] {slow_a slow_b}]

test study-choose-5 {wiring lowers the choice to its hand value} -body {
    set kits [dict create fast $study_fast slow $study_slow]
    set corners [dict create fast [study_corner fast tt 27.0] slow [study_corner slow ss -40.0]]
    set bare [lindex [study::choose $kits $study_fast $corners 0.0] 0]
    set wired [study::choose $kits $study_fast $corners 0.5]
    list [expr {[lindex $wired 0] < $bare}] $wired
} -result [list 1 [list [study_hand_choice 1200.0 0.5] slow]]

test study-choose-6 {a kit too slow at 1 fF is refused} -body {
    study::choose [dict create tt [study_kit 20000.0]] $study_fast \
        [dict create tt [study_corner tt tt 27.0]] 0.0
} -returnCodes error -match glob -result {the floor switch holds the bandwidth at no capacitance}

# Monte Carlo deck
set study_deck_corner [study_corner mc_tt tt 27.0]

test study-deck-1 {the title names the corner, capacitance, width and seed} -body {
    lindex [split [study::montecarlo_deck $study_deck_corner $study_fast 20 1.5 1234 3] \n] 0
} -match glob -result {\* offset Monte Carlo at mc_tt, 20 fF, 1.5 um, seed 1234,*}

test study-deck-2 {the seed is set} -body {
    regexp -line {^\.option seed=1234(\s|$)} [study::montecarlo_deck $study_deck_corner $study_fast 20 1.5 1234 3]
} -result 1

test study-deck-3 {exactly the requested pairs and meas lines} -body {
    lmap pairs {2 5} {
        set deck [study::montecarlo_deck $study_deck_corner $study_fast 20 1.5 1234 $pairs]
        list [regexp -all -line {^xp\d+ } $deck] [regexp -all -line {^xn\d+ } $deck] \
            [regexp -all -line {^meas tran p\d+ } $deck] [regexp -all -line {^meas tran n\d+ } $deck]
    }
} -result {{2 2 2 2} {5 5 5 5}}

test study-deck-4 {the switch has the given width and each dummy half of it} -body {
    set deck [study::montecarlo_deck $study_deck_corner $study_fast 20 1.5 1234 3]
    lmap name {xs xd1 xd2} {
        regexp -line "^$name \[^\\n\]* w=(\\S+) " $deck -> width
        set width
    }
} -result {1.5 0.75 0.75}

test study-deck-5 {every meas reads at t_track plus t_read} -body {
    set deck [study::montecarlo_deck $study_deck_corner $study_fast 20 1.5 1234 3]
    set times [regexp -all -inline -line {^meas tran \S+ find \S+ at=(\S+)$} $deck]
    set result {}
    foreach {line time} $times {
        lappend result [expr {abs($time / 10.5e-9 - 1.0) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1 1}

file delete -force $study_scratch
cleanupTests
