#!/usr/bin/env tclsh
# offset study: kit values, the model over capacitance at every corner, the
# Monte Carlo of the driven switch at three corners, the knees and the choice

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval study {
    variable usage "usage: tclsh study/sweep.tcl ?-limits signoff/sampler.limits.toml? ?-work build/study? ?-cores N? ?-pairs 40?"

    # the document's three corners, found in the limits file by process and temperature
    variable named {{ss -40} {tt 27} {ff 125}}

    # sampling capacitance in fF, ten steps a decade; the Monte Carlo runs at
    # the ten marked points
    variable grid {1 1.25 1.6 2 2.5 3.2 4 5 6.3 8 10 12.5 16 20 25 32 40 50 63 80
        100 125 160 200 250 320 400 500 630 800 1000}
    variable points {1 2 5 10 20 40 100 200 500 1000}
    variable seed 1000

    # wiring of the hold array per fF of MIM, differential: make mimcap on
    # mimarray_demo gave 25.4 fF of wiring on each 81.0 fF output, 9.05 fF of
    # it to the other output, which a differential signal sees twice
    variable wiring [expr {(25.4 + 9.05) / 81.0}]
}

# the corners of the limits file that match the document's three
proc study::named_corners {corners} {
    variable named
    set found {}
    foreach pair $named {
        lassign $pair process temp
        set match ""
        foreach corner $corners {
            if {[dict get $corner process] eq $process && [dict get $corner temp] == $temp} {
                set match $corner
                break
            }
        }
        if {$match eq ""} {
            error "the limits file has no corner at $process and $temp C"
        }
        lappend found $match
    }
    return $found
}

# Monte Carlo deck: pairs of differential halves at the input common mode,
# each half a driven switch with its dummies, its off copy from the other
# input, its hold capacitor and c_load; the gate and p-well follow the input
# in track, as an ideal bootstrap, and fall with the 100 ps hold edge
proc study::montecarlo_deck {corner reference capacitance width seed pairs} {
    set vcm [dict get $corner vcm]
    set track [dict get $corner t_track]
    set read [expr {$track + [dict get $corner t_read]}]

    set deck "* offset Monte Carlo at [dict get $corner name], $capacitance fF, $width um, seed $seed, written by study/sweep.tcl\n"
    append deck [kit::header $corner 1]
    append deck ".option seed=$seed noinit\n"
    append deck "vcm src 0 $vcm\n"
    append deck "vtrack track 0 pwl(0 1 $track 1 [expr {$track + 100e-12}] 0)\n"
    append deck [half $corner $reference $capacitance $width 0]
    for {set pair 0} {$pair < $pairs} {incr pair} {
        append deck "xp$pair src inp$pair outp$pair inn$pair track half\n"
        append deck "xn$pair src inn$pair outn$pair inp$pair track half\n"
    }
    append deck ".control\nset num_threads=1\n"
    append deck "tran 10p [expr {$read + 0.5e-9}]\n"
    for {set pair 0} {$pair < $pairs} {incr pair} {
        append deck "meas tran p$pair find v(outp$pair) at=$read\n"
        append deck "meas tran n$pair find v(outn$pair) at=$read\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# one half as a subcircuit (src in out other track): the switch with its two
# half-size dummies, its off copy from the other input, the hold capacitor at
# the drawn plate for the nominal capacitance, c_load and the wiring in fF
proc study::half {corner reference capacitance width wiring} {
    set vdd [dict get $corner vdd]
    set side [model::side $reference $capacitance]
    set half [expr {$width / 2.0}]
    set text ".subckt half src in out other track\n"
    append text "rs src in [dict get $corner r_source]\n"
    append text "bg g 0 v = {(v(in) + [expr {$::kit::boost * $vdd}]) * v(track)}\n"
    append text "bw well 0 v = {v(in) * v(track)}\n"
    append text "bd dummy 0 v = {$vdd * (1 - v(track))}\n"
    append text [kit::nfet xs out g in well $width $::kit::length]
    append text [kit::nfet xd1 out dummy out well $half $::kit::length]
    append text [kit::nfet xd2 out dummy out well $half $::kit::length]
    append text [kit::nfet xc out 0 other 0 $width $::kit::length]
    append text "xh out 0 $::kit::capacitor w=$side l=$side\n"
    append text "cl out 0 [dict get $corner c_load]\n"
    if {$wiring > 0} {
        append text "cw out 0 [expr {$wiring * 1e-15}]\n"
    }
    append text ".ends\n"
    return $text
}

# small-signal bandwidth of one half in track, a second simulation of the
# model's sizing; the opposite input is held still
proc study::bandwidth_deck {corner reference capacitance width wiring} {
    set vcm [dict get $corner vcm]
    set deck "* track bandwidth at [dict get $corner name], $capacitance fF, $width um, wiring [format %.3f $wiring] fF,\
        written by study/sweep.tcl\n"
    append deck [kit::header $corner 0]
    append deck "vsrc src 0 dc $vcm ac 1\nvother other 0 $vcm\nvtrack track 0 1\n"
    append deck [half $corner $reference $capacitance $width $wiring]
    append deck "x1 src in out other track half\n"
    append deck ".control\nset num_threads=1\nac dec 100 1e7 1e11\n"
    append deck "meas ac gain_db find vdb(out) at=1e7\n"
    append deck "let corner_db = gain_db - 3.0103\n"
    append deck "meas ac bandwidth when vdb(out)=\$&corner_db\n"
    append deck ".endc\n.end\n"
    return $deck
}

# the held differential offset of each pair, in V
proc study::offsets {log pairs} {
    set names {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        lappend names p$pair n$pair
    }
    set values [kit::parse_log $log $names]
    set offsets {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        lappend offsets [expr {[dict get $values p$pair] - [dict get $values n$pair]}]
    }
    return $offsets
}

proc study::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# knee of a sigma curve: three straight lines in log sigma against log
# capacitance, joined at two breaks, fitted by least squares over a grid of
# break pairs between the second and the second-to-last point; the knee is the
# upper break, where the fall with capacitance slows (the lower one is where
# c_load stops dominating the node)
proc study::knee {capacitances sigmas} {
    if {[llength $capacitances] != [llength $sigmas]} {
        error "knee: [llength $capacitances] capacitances for [llength $sigmas] sigmas"
    }
    if {[llength $capacitances] < 6} {
        error "knee: six points are needed, not [llength $capacitances]"
    }
    set points {}
    foreach capacitance $capacitances sigma $sigmas {
        if {![string is double -strict $capacitance] || ![string is double -strict $sigma]
                || $capacitance <= 0 || $sigma <= 0} {
            error "knee: '$capacitance' and '$sigma' are not two positive numbers"
        }
        lappend points [list [expr {log10($capacitance)}] [expr {log10($sigma)}]]
    }
    set points [lsort -real -index 0 $points]
    set low [lindex $points 1 0]
    set high [lindex $points end-1 0]

    # a coarse grid, then a finer one around its best pair
    set spacing [expr {($high - $low) / 40.0}]
    set best [best_breaks $points [grid_of $low $high 40] [grid_of $low $high 40]]
    lassign [lindex $best 0] first second
    set best [best_breaks $points \
        [grid_of [expr {max($low, $first - $spacing)}] [expr {min($high, $first + $spacing)}] 20] \
        [grid_of [expr {max($low, $second - $spacing)}] [expr {min($high, $second + $spacing)}] 20]]
    return [expr {10 ** [lindex $best 0 1]}]
}

proc study::grid_of {low high steps} {
    set values {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend values [expr {$low + ($high - $low) * $step / double($steps)}]
    }
    return $values
}

proc study::best_breaks {points firsts seconds} {
    set best ""
    foreach first $firsts {
        foreach second $seconds {
            if {$second <= $first} {
                continue
            }
            set error [segments_error $points [list $first $second]]
            if {$best eq "" || $error < [lindex $best 1]} {
                set best [list [list $first $second] $error]
            }
        }
    }
    if {$best eq ""} {
        error "knee: no pair of breaks to fit"
    }
    return $best
}

# squared error of y = a + s x + t1 max(x - b1, 0) + t2 max(x - b2, 0), solved
# by its normal equations
proc study::segments_error {points breaks} {
    lassign $breaks first second
    set rows {}
    foreach point $points {
        lassign $point x y
        lappend rows [list 1.0 $x [expr {max($x - $first, 0.0)}] [expr {max($x - $second, 0.0)}] $y]
    }
    set matrix [lrepeat 4 [lrepeat 5 0.0]]
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lset matrix $i $j $sum
        }
    }
    set coefficients [solve $matrix]
    set error 0.0
    foreach row $rows {
        set fitted 0.0
        foreach value [lrange $row 0 3] coefficient $coefficients {
            set fitted [expr {$fitted + $value * $coefficient}]
        }
        set error [expr {$error + ([lindex $row 4] - $fitted) ** 2}]
    }
    return $error
}

# Gauss-Jordan elimination with partial pivoting on an augmented matrix
proc study::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            return [lrepeat $size 0.0]
        }
        set saved [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $saved
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $solution
}

# the corner with the array's wiring, in fF, added to c_load on the node
proc study::wired {corner wiring} {
    return [dict replace $corner c_load [expr {[dict get $corner c_load] + $wiring * 1e-15}]]
}

# the largest whole-fF hold capacitance that the floor switch still holds at
# the target bandwidth at every corner, with the array's wiring on the node;
# kits and corners are dicts by corner name; returns the capacitance and the
# corners that fail one fF above it
proc study::choose {kits reference corners wiring} {
    set floor [dict get $model::floor boost]
    set best ""
    set limiting {}
    for {set capacitance 1} {$capacitance <= 1000} {incr capacitance} {
        dict for {name corner} $corners {
            set loaded [wired $corner [expr {$wiring * $capacitance}]]
            set point [model::size [dict get $kits $name] $reference $loaded boost $capacitance]
            if {[dict get $point width] eq "" || [dict get $point width] > $floor} {
                lappend limiting $name
            }
        }
        if {[llength $limiting]} {
            break
        }
        set best $capacitance
    }
    if {$best eq ""} {
        error "the floor switch holds the bandwidth at no capacitance"
    }
    return [list $best [lsort $limiting]]
}

proc study::write_csv {path header rows} {
    set file [open $path w]
    puts $file [join $header ,]
    foreach row $rows {
        puts $file [join $row ,]
    }
    close $file
}

proc study::options {arguments} {
    variable usage
    set options [dict create -limits signoff/sampler.limits.toml -work build/study -cores "" -pairs 40]
    if {[llength $arguments] % 2} {
        error "expected option value pairs\n$usage"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    if {[dict get $options -cores] eq ""} {
        dict set options -cores [exec nproc]
    }
    foreach {key least} {-cores 1 -pairs 2} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            error "$key must be a whole number ($least or more), not '$value'"
        }
    }
    return $options
}

# which deck made each kit value
proc study::kit_rows {name kit folder} {
    set rows {}
    set nominal [file join $folder nominal.cir]
    foreach width [dict get $kit widths] index [kit::range_of [dict get $kit widths]] {
        foreach {key unit} {ron_boost ohm ron_plain ohm vth_boost V vth_plain V cj fF cov fF} {
            lappend rows [list $name $key $width [lindex [dict get $kit $key] $index] $unit $nominal]
        }
        lappend rows [list $name avt $width [lindex [dict get $kit avt] $index] V.um \
            [file join $folder threshold_$index.cir]]
    }
    foreach {key unit deck} {cox fF/um2 nominal mim_ca fF/um2 nominal mim_dw um nominal
            awl um gate aov um overlap amim sqrt(fF) mim} {
        lappend rows [list $name $key "" [dict get $kit $key] $unit [file join $folder $deck.cir]]
    }
    return $rows
}

# kit values at every corner, each printed with the deck that made it
proc study::measure_kits {corners work cores} {
    set runs {}
    set names [dict create]
    foreach corner $corners {
        set folder [file join $work kit [dict get $corner name]]
        foreach {name deck} [kit::decks $corner] {
            lappend runs [list $folder $name $deck]
            dict lappend names [dict get $corner name] $name
        }
    }
    puts "kit: [llength $runs] ngspice runs on $cores cores"
    set logs [spice::run_all $runs $cores]

    set kits [dict create]
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join $work kit $name]
        set corner_logs [dict create]
        foreach deck [dict get $names $name] {
            dict set corner_logs $deck [dict get $logs [file join $folder $deck.cir]]
        }
        dict set kits $name [kit::values $corner $corner_logs]
        lappend rows {*}[kit_rows $name [dict get $kits $name] $folder]
    }
    write_csv [file join $work kit.csv] {corner name width_um value unit run} $rows
    puts [format "%-8s %-10s %8s %14s %-8s %s" corner name width value unit run]
    foreach row $rows {
        lassign $row name key width value unit run
        puts [format "%-8s %-10s %8s %14.6g %-8s %s" $name $key $width $value $unit $run]
    }
    return $kits
}

# the model over the grid at every corner, both forms; returns the points as
# a dict by corner, form and capacitance
proc study::sweep_model {corners kits reference work} {
    variable grid
    set rows {}
    set terms {ktc overlap_c injection_c injection_wl injection_vt overlap_ov mismatch total}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach form {boost plain} {
            foreach capacitance $grid {
                set point [model::point [dict get $kits $name] $reference $corner $form $capacitance]
                dict set model $name $form $capacitance $point
                set width [dict get $point width]
                set row [list $name $form $capacitance $width [format %.4f [expr {[dict get $point bandwidth] / 1e9}]]]
                foreach term $terms {
                    lappend row [expr {$width eq "" ? "" : [format %.5f [expr {[dict get $point $term] * 1e3}]]}]
                }
                lappend row "\"[dict get $point reason]\""
                lappend rows $row
                if {$width eq ""} {
                    puts [format "%-8s %-5s %7s fF  no solution: %s" $name $form $capacitance [dict get $point reason]]
                } else {
                    puts [format "%-8s %-5s %7s fF  %6.2f um  %6.3f GHz  mismatch %7.4f mV  kT/C %7.4f mV" \
                        $name $form $capacitance $width [expr {[dict get $point bandwidth] / 1e9}] \
                        [expr {[dict get $point mismatch] * 1e3}] [expr {[dict get $point ktc] * 1e3}]]
                }
            }
        }
    }
    write_csv [file join $work model.csv] [list corner form capacitance_ff width_um bandwidth_ghz \
        {*}[lmap term $terms {set term ${term}_mv}] reason] $rows
    return $model
}

# Monte Carlo at the named corners over the marked points and at the choice,
# and the choice's bandwidth in a small-signal run at every corner; returns
# the simulated sigmas as a dict by corner and capacitance
proc study::simulate {named corners kits reference model chosen wiring work cores pairs} {
    variable points
    variable seed
    set floor [dict get $model::floor boost]

    set runs {}
    set plan {}
    foreach corner $named position {0 1 2} {
        set name [dict get $corner name]
        set folder [file join $work montecarlo $name]
        set cases {}
        foreach capacitance $points index [kit::range_of $points] {
            lappend cases $capacitance [dict get $model $name boost $capacitance width] [expr {$seed + 100 * $position + $index}]
        }
        lappend cases $chosen $floor [expr {$seed + 100 * $position + 50}]
        foreach {capacitance width case_seed} $cases {
            if {$width eq ""} {
                lappend plan [list $corner $capacitance "" $case_seed ""]
                continue
            }
            lappend runs [list $folder c$capacitance [montecarlo_deck $corner $reference $capacitance $width $case_seed $pairs]]
            lappend plan [list $corner $capacitance $width $case_seed [file join $folder c$capacitance.cir]]
        }
    }
    set wired [expr {$wiring * $chosen}]
    foreach corner $corners {
        lappend runs [list [file join $work bandwidth] [dict get $corner name] \
            [bandwidth_deck $corner $reference $chosen $floor $wired]]
    }
    puts "\nmontecarlo and bandwidth: [llength $runs] ngspice runs ($pairs pairs a Monte Carlo run) on $cores cores"
    set logs [spice::run_all $runs $cores]

    set rows {}
    set measured [dict create]
    foreach entry $plan {
        lassign $entry corner capacitance width case_seed deck
        set name [dict get $corner name]
        if {$deck eq ""} {
            lappend rows [list $name $capacitance "" $case_seed 0 "" "" "" "" "\"no width holds the bandwidth\""]
            puts [format "%-8s %7s fF  no width holds the bandwidth" $name $capacitance]
            continue
        }
        set offsets [offsets [dict get $logs $deck] $pairs]
        set sigma [sigma $offsets]
        dict set measured $name $capacitance $sigma
        set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
        set predicted [dict get [model::terms [dict get $kits $name] $reference $corner boost $capacitance $width] mismatch]
        lappend rows [list $name $capacitance $width $case_seed $pairs [format %.5f [expr {$sigma * 1e3}]] \
            [format %.5f [expr {$mean * 1e3}]] [format %.5f [expr {$predicted * 1e3}]] \
            [format %.3f [expr {$predicted / $sigma}]] "\"$deck\""]
        puts [format "%-8s %7s fF  %6.2f um  seed %4d  sigma %7.4f mV  model %7.4f mV  model/simulated %.3f" \
            $name $capacitance $width $case_seed [expr {$sigma * 1e3}] [expr {$predicted * 1e3}] [expr {$predicted / $sigma}]]
    }
    write_csv [file join $work montecarlo.csv] {corner capacitance_ff width_um seed samples sigma_mv mean_mv
        model_mv model_over_simulated run} $rows

    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set deck [file join $work bandwidth $name.cir]
        set simulated [dict get [kit::parse_log [dict get $logs $deck] {gain_db bandwidth}] bandwidth]
        set loaded [wired $corner $wired]
        set predicted [model::bandwidth [dict get $kits $name] $reference $loaded boost $chosen $floor]
        lappend rows [list $name $chosen $floor [format %.3f $wired] [format %.4f [expr {$predicted / 1e9}]] \
            [format %.4f [expr {$simulated / 1e9}]] [format %.4f [expr {$predicted / $simulated}]] "\"$deck\""]
        puts [format "bandwidth at %-8s %s fF, %s um: model %.4f GHz, ac run %.4f GHz" \
            $name $chosen $floor [expr {$predicted / 1e9}] [expr {$simulated / 1e9}]]
    }
    write_csv [file join $work bandwidth.csv] {corner capacitance_ff width_um wiring_ff model_ghz
        simulated_ghz model_over_simulated run} $rows
    return $measured
}

# knees of the model's mismatch over the grid and of the Monte Carlo over its
# points, with the largest grid capacitance that the floor switch still holds
proc study::knees {named model measured work} {
    variable grid
    variable points
    set floor [dict get $model::floor boost]
    set rows {}
    foreach corner $named {
        set name [dict get $corner name]
        set capacitances {}
        set sigmas {}
        set widening ""
        foreach capacitance $grid {
            set point [dict get $model $name boost $capacitance]
            if {[dict get $point width] eq ""} {
                continue
            }
            lappend capacitances $capacitance
            lappend sigmas [dict get $point mismatch]
            if {[dict get $point width] == $floor} {
                set widening $capacitance
            }
        }
        set predicted [knee $capacitances $sigmas]
        set simulated_capacitances {}
        set simulated {}
        foreach capacitance $points {
            if {[dict exists $measured $name $capacitance]} {
                lappend simulated_capacitances $capacitance
                lappend simulated [dict get $measured $name $capacitance]
            }
        }
        set simulated_knee [knee $simulated_capacitances $simulated]
        lappend rows [list $name [format %.1f $predicted] [format %.1f $simulated_knee] $widening]
        puts [format "knee at %-8s model %6.1f fF  Monte Carlo %6.1f fF  floor switch up to %s fF" \
            $name $predicted $simulated_knee $widening]
    }
    write_csv [file join $work knees.csv] {corner model_knee_ff montecarlo_knee_ff floor_up_to_ff} $rows
}

proc study::main {arguments} {
    variable wiring
    set started [clock milliseconds]
    set options [options $arguments]
    set work [dict get $options -work]
    set cores [dict get $options -cores]
    file mkdir $work

    set corners [kit::corners [dict get $options -limits]]
    set named [named_corners $corners]
    set byname [dict create]
    set reference ""
    foreach corner $corners {
        dict set byname [dict get $corner name] $corner
        if {[dict get $corner process] eq "tt" && [dict get $corner cap] eq "nom"} {
            set reference [dict get $corner name]
        }
    }
    if {$reference eq ""} {
        error "the limits file has no tt corner with nominal capacitors, which sizes the MIM plate"
    }

    set kits [measure_kits $corners $work $cores]
    set kit_reference [dict get $kits $reference]
    puts ""
    set model [sweep_model $corners $kits $kit_reference $work]

    lassign [choose $kits $kit_reference $byname $wiring] chosen limiting
    lassign [choose $kits $kit_reference $byname 0.0] bare bare_limiting
    set floor [dict get $model::floor boost]
    puts "\nchoice: $chosen fF with the $floor um floor switch, set by [join $limiting {, }]\
        (wiring [format %.3f $wiring] of the MIM); $bare fF without wiring, set by [join $bare_limiting {, }]"

    set measured [simulate $named $corners $kits $kit_reference $model $chosen $wiring $work $cores [dict get $options -pairs]]
    knees $named $model $measured $work

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set file [open [file join $work summary.txt] w]
    puts $file "chosen hold capacitance: $chosen fF nominal MIM"
    puts $file "chosen switch width: $floor um"
    puts $file "set by: [join $limiting {, }]"
    puts $file "without wiring: $bare fF, set by [join $bare_limiting {, }]"
    puts $file "wall time: $seconds s on $cores cores"
    close $file
    puts "\nstudy: $seconds s on $cores cores, results in $work"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
