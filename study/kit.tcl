# kit values for the offset model, measured from the sky130A models by ngspice

source [file join [file dirname [file normalize [info script]]] .. bench spice.tcl]

namespace eval kit {
    variable device sky130_fd_pr__nfet_01v8
    variable capacitor sky130_fd_pr__cap_mim_m3_1
    variable length 0.15
    variable widths {0.42 0.84 1.68 3.36 6.72 13.44 26.88 53.76 107.52}
    variable boost 0.85
    variable step 1e-3
    variable frequency 1e6

    # drain and source reach 0.29 um past the gate, as the kit's generator draws them
    variable extension 0.29

    # the oxide capacitance comes from the difference of two lengths at one width,
    # which leaves out the overlaps and the length offset
    variable cox_width 10.0
    variable cox_lengths {0.15 0.30}

    # square MIM plates, two sides for the area and edge fit, one for matching
    variable mim_sides {4.0 16.0}
    variable mim_match_side 4.0

    # each mismatch deck holds 400 devices at most: ngspice keeps a model copy for
    # every device with its own draw, and its run time grows faster than the count
    variable pairs 200
    variable mim_pairs 400
    variable match_width 0.84
    variable seed 101
}

# the corners of a limits file as dicts: name process vdd temp res cap and each parameter
proc kit::corners {path} {
    set text [spice::text_of $path]

    set corners {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s+#.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
            if {$current ne ""} {
                lappend corners [corner_check $current $path]
            }
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$key eq "params"} {
            if {![regexp {^\{(.*)\}$} $value -> inner]} {
                error "$path:$number: params is not an inline table"
            }
            foreach pair [split $inner ,] {
                if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$} $pair -> name number_text]
                        || ![string is double -strict $number_text]} {
                    error "$path:$number: cannot read '$pair' in params"
                }
                dict set current $name [expr {double($number_text)}]
            }
        } elseif {[regexp {^"([^"]*)"$} $value -> word]} {
            dict set current $key $word
        } elseif {[string is double -strict $value]} {
            dict set current $key [expr {double($value)}]
        } else {
            error "$path:$number: cannot read '$line'"
        }
    }
    if {$current ne ""} {
        lappend corners [corner_check $current $path]
    }
    if {$corners eq ""} {
        error "$path: no \[\[corner\]\]"
    }
    return $corners
}

proc kit::corner_check {corner path} {
    set where "$path:[dict get $corner line]"
    foreach key {name process vdd temp vcm r_source c_load} {
        if {![dict exists $corner $key]} {
            error "$where: corner has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nom
        } elseif {[dict get $corner $key] ni {high low}} {
            error "$where: $key is '[dict get $corner $key]', not high or low"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$where: process '[dict get $corner process]' is not one of tt ss ff sf fs"
    }
    foreach key {vdd vcm r_source c_load} {
        if {![string is double -strict [dict get $corner $key]] || [dict get $corner $key] <= 0} {
            error "$where: $key must be a positive number"
        }
    }
    return [dict remove $corner line]
}

# the model files of one corner from the kit's continuous models, with or
# without the mismatch draw
proc kit::header {corner mismatch} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set files [list \
        parameters_fet_[dict get $corner process].spice \
        parameters_res_[dict get $corner res].spice \
        parameters_cap_[dict get $corner cap].spice \
        models_global.spice models_fet.spice models_capacitors.spice]
    set text ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}] MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach name $files {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            error "the kit has no $path"
        }
        append text ".include $path\n"
    }
    append text ".temp [dict get $corner temp]\n"
    return $text
}

proc kit::diffusion {width} {
    variable extension
    set area [expr {$width * $extension}]
    set perimeter [expr {2.0 * ($width + $extension)}]
    return [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" $area $area $perimeter $perimeter]
}

proc kit::nfet {name drain gate source body width length} {
    variable device
    return "$name $drain $gate $source $body $device w=$width l=$length [diffusion $width]\n"
}

proc kit::vth {instance} {
    variable device
    return "@m.$instance.m$device\[vth\]"
}

# supply nodes shared by both decks: input common mode, a drain one step above
# it, the boosted gate and VDD
proc kit::supplies {corner} {
    variable boost
    variable step
    set vcm [dict get $corner vcm]
    set vdd [dict get $corner vdd]
    set text "vcm cm 0 $vcm\n"
    append text "vcmd cmd 0 [expr {$vcm + $step}]\n"
    append text "vboost gt 0 [expr {$vcm + $boost * $vdd}]\n"
    append text "vvdd gp 0 $vdd\n"
    return $text
}

# nominal deck: per width the on-resistance and threshold with the boosted drive
# (body on the source) and with the plain VDD drive (body on ground), the
# drain junction at zero bias and the off-state gate-drain overlap; then the
# oxide capacitance and the MIM area and edge
proc kit::nominal_deck {corner} {
    variable widths
    variable length
    variable boost
    variable step
    variable frequency
    variable cox_width
    variable cox_lengths
    variable mim_sides
    variable capacitor

    set vcm [dict get $corner vcm]
    set deck "* kit values at [dict get $corner name], written by study/kit.tcl\n"
    append deck [header $corner 0]
    append deck [supplies $corner]

    set index 0
    foreach width $widths {
        append deck "vmt$index cmd dt$index 0\n"
        append deck [nfet xt$index dt$index gt cm cm $width $length]
        append deck "vmp$index cmd dp$index 0\n"
        append deck [nfet xp$index dp$index gp cm 0 $width $length]
        append deck "vjd$index jd$index 0 dc $vcm ac 1\n"
        append deck "vjb$index jb$index 0 dc $vcm\n"
        append deck [nfet xj$index jd$index 0 cm jb$index $width $length]
        append deck "vog$index og$index 0 dc 0 ac 1\n"
        append deck "vod$index od$index 0 dc $vcm\n"
        append deck [nfet xo$index od$index og$index cm 0 $width $length]
        incr index
    }
    set index 0
    foreach cox_length $cox_lengths {
        append deck "vxg$index xg$index 0 dc [expr {$vcm + $boost * [dict get $corner vdd]}] ac 1\n"
        append deck [nfet xx$index cm xg$index cm cm $cox_width $cox_length]
        incr index
    }
    set index 0
    foreach side $mim_sides {
        append deck "vc$index ct$index 0 dc 0 ac 1\n"
        append deck "xc$index ct$index 0 $capacitor w=$side l=$side\n"
        incr index
    }

    append deck ".control\nset num_threads=1\nop\n"
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set index 0
    foreach width $widths {
        append deck "let ron_boost_$index = $step / i(vmt$index)\n"
        append deck "let ron_plain_$index = $step / i(vmp$index)\n"
        append deck "let vth_boost_$index = [vth xt$index]\n"
        append deck "let vth_plain_$index = [vth xp$index]\n"
        append deck "print ron_boost_$index ron_plain_$index vth_boost_$index vth_plain_$index\n"
        incr index
    }
    append deck "ac lin 1 $frequency $frequency\n"
    set index 0
    foreach width $widths {
        append deck "let cj_$index = imag(i(vjb$index)) / $omega\n"
        append deck "let cov_$index = imag(i(vod$index)) / $omega\n"
        append deck "print cj_$index cov_$index\n"
        incr index
    }
    append deck "let cgg_0 = -imag(i(vxg0)) / $omega\n"
    append deck "let cgg_1 = -imag(i(vxg1)) / $omega\n"
    append deck "let cmim_0 = -imag(i(vc0)) / $omega\n"
    append deck "let cmim_1 = -imag(i(vc1)) / $omega\n"
    append deck "print cgg_0 cgg_1 cmim_0 cmim_1\n"
    append deck ".endc\n.end\n"
    return $deck
}

# mismatch decks, each with its own fixed seed: pairs of equal devices with the
# mismatch draw on; ngspice prints the sum of the pair differences and of their
# squares, relative to the mean for the capacitances
proc kit::mismatch_decks {corner} {
    variable widths
    variable length
    variable boost
    variable frequency
    variable pairs
    variable mim_pairs
    variable match_width
    variable mim_match_side
    variable capacitor
    variable seed

    set vcm [dict get $corner vcm]
    set decks {}
    set index 0
    foreach width $widths {
        set deck [mismatch_head $corner "threshold at $width um" [expr {$seed + $index}]]
        for {set pair 0} {$pair < $pairs} {incr pair} {
            foreach side {a b} {
                append deck [nfet x$side$pair cmd gt cm cm $width $length]
            }
        }
        append deck ".control\nset num_threads=1\nop\n"
        append deck "let sum = 0\nlet squares = 0\n"
        for {set pair 0} {$pair < $pairs} {incr pair} {
            append deck "let d = [vth xa$pair] - [vth xb$pair]\n"
            append deck "let sum = sum + d\nlet squares = squares + d * d\n"
        }
        append deck [sums threshold_$index]
        lappend decks threshold_$index $deck
        incr index
    }

    set gate [expr {$vcm + $boost * [dict get $corner vdd]}]
    foreach {name count source sign} [list gate $pairs vg - overlap $pairs vd {} mim $mim_pairs vc -] {
        set deck [mismatch_head $corner "$name capacitance" [expr {$seed + $index}]]
        for {set pair 0} {$pair < $count} {incr pair} {
            foreach side {a b} {
                set tag $side$pair
                switch -- $name {
                    gate {
                        append deck "vg$tag g$tag 0 dc $gate ac 1\n"
                        append deck [nfet x$tag cm g$tag cm cm $match_width $length]
                    }
                    overlap {
                        append deck "vg$tag g$tag 0 dc 0 ac 1\n"
                        append deck "vd$tag d$tag 0 dc $vcm\n"
                        append deck [nfet x$tag d$tag g$tag cm 0 $match_width $length]
                    }
                    mim {
                        append deck "vc$tag t$tag 0 dc 0 ac 1\n"
                        append deck "x$tag t$tag 0 $capacitor w=$mim_match_side l=$mim_match_side\n"
                    }
                }
            }
        }
        append deck ".control\nset num_threads=1\nac lin 1 $frequency $frequency\n"
        append deck "let sum = 0\nlet squares = 0\nlet mean = 0\n"
        for {set pair 0} {$pair < $count} {incr pair} {
            append deck "let ca = ${sign}imag(i(${source}a$pair))\n"
            append deck "let cb = ${sign}imag(i(${source}b$pair))\n"
            append deck "let d = 2 * (ca - cb) / (ca + cb)\n"
            append deck "let sum = sum + d\nlet squares = squares + d * d\nlet mean = mean + ca + cb\n"
        }
        set omega [expr {2.0 * acos(-1) * $frequency}]
        append deck "let mean_$name = mean / [expr {2 * $count}] / $omega\nprint mean_$name\n"
        append deck [sums $name]
        lappend decks $name $deck
        incr index
    }
    return $decks
}

proc kit::mismatch_head {corner what seed} {
    set deck "* kit mismatch of $what at [dict get $corner name], written by study/kit.tcl\n"
    append deck [header $corner 1]
    append deck ".option seed=$seed\n"
    append deck [supplies $corner]
    return $deck
}

proc kit::sums {name} {
    return "let sum_$name = sum\nlet squares_$name = squares\nprint sum_$name squares_$name\n.endc\n.end\n"
}

# every deck of one corner as name and text, the nominal deck first
proc kit::decks {corner} {
    return [list nominal [nominal_deck $corner] {*}[mismatch_decks $corner]]
}

# the "name = value" lines of an ngspice log; a line that names a wanted
# value must give one finite number, and every wanted value must be there
proc kit::parse {text names where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "$where: ngspice reported '[string trim $line]'"
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([a-z][a-z0-9_]*)\s+=\s+(.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$where: $name is printed twice"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$where: $name is '$value', not a finite number"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$where: no $name in the output"
        }
    }
    return $values
}

proc kit::parse_log {path names} {
    return [parse [spice::text_of $path] $names $path]
}

# pair sigma from the sums that a mismatch deck prints
proc kit::pair_sigma {sum squares count where} {
    set variance [expr {($squares - $sum * $sum / $count) / ($count - 1)}]
    # rounding leaves a tiny negative variance where every pair is equal
    if {$variance < 0} {
        if {$variance < -1e-9 * $squares - 1e-30} {
            error "$where: the sums give a negative variance"
        }
        set variance 0.0
    }
    return [expr {sqrt($variance)}]
}

# kit values of one corner from the logs of its decks (a dict of name and log path)
proc kit::values {corner logs} {
    variable boost
    variable widths
    variable length
    variable pairs
    variable mim_pairs
    variable match_width
    variable cox_width
    variable cox_lengths
    variable mim_sides

    foreach name [list nominal gate overlap mim {*}[lmap index [range_of $widths] {set _ threshold_$index}]] {
        if {![dict exists $logs $name]} {
            error "no $name log for corner [dict get $corner name]"
        }
    }

    set names {}
    foreach index [range_of $widths] {
        lappend names ron_boost_$index ron_plain_$index vth_boost_$index vth_plain_$index cj_$index cov_$index
    }
    lappend names cgg_0 cgg_1 cmim_0 cmim_1
    set nominal [parse_log [dict get $logs nominal] $names]

    set values [dict create corner [dict get $corner name] widths $widths length $length boost $boost]
    foreach key {ron_boost ron_plain vth_boost vth_plain} {
        dict set values $key [lmap index [range_of $widths] {dict get $nominal ${key}_$index}]
    }
    # capacitances in fF
    foreach key {cj cov} {
        dict set values $key [lmap index [range_of $widths] {expr {[dict get $nominal ${key}_$index] * 1e15}}]
    }
    lassign $cox_lengths short long
    dict set values cox [expr {([dict get $nominal cgg_1] - [dict get $nominal cgg_0]) * 1e15
        / ($cox_width * ($long - $short))}]

    # a square plate of side s gives ca (s + dw)^2
    lassign $mim_sides small large
    set root_small [expr {sqrt([dict get $nominal cmim_0] * 1e15)}]
    set root_large [expr {sqrt([dict get $nominal cmim_1] * 1e15)}]
    set root_area [expr {($root_large - $root_small) / ($large - $small)}]
    dict set values mim_ca [expr {$root_area * $root_area}]
    dict set values mim_dw [expr {$root_small / $root_area - $small}]

    foreach key {ron_boost ron_plain cj cov} {
        foreach value [dict get $values $key] {
            if {$value <= 0} {
                error "[dict get $logs nominal]: $key is not positive"
            }
        }
    }
    foreach key {cox mim_ca} {
        if {[dict get $values $key] <= 0} {
            error "[dict get $logs nominal]: $key is not positive"
        }
    }

    # pair mismatch coefficients: threshold in V um, gate and overlap in um,
    # MIM per root fF of the mean capacitance
    set avt {}
    foreach index [range_of $widths] width $widths {
        set log [dict get $logs threshold_$index]
        set sums [parse_log $log [list sum_threshold_$index squares_threshold_$index]]
        set sigma [pair_sigma [dict get $sums sum_threshold_$index] [dict get $sums squares_threshold_$index] $pairs $log]
        lappend avt [expr {$sigma * sqrt($width * $length)}]
    }
    dict set values avt $avt
    foreach {name key count} [list gate awl $pairs overlap aov $pairs mim amim $mim_pairs] {
        set log [dict get $logs $name]
        set sums [parse_log $log [list sum_$name squares_$name mean_$name]]
        set sigma [pair_sigma [dict get $sums sum_$name] [dict get $sums squares_$name] $count $log]
        if {[dict get $sums mean_$name] <= 0} {
            error "$log: mean_$name is not positive"
        }
        if {$name eq "mim"} {
            dict set values $key [expr {$sigma * sqrt([dict get $sums mean_$name] * 1e15)}]
        } else {
            dict set values $key [expr {$sigma * sqrt($match_width * $length)}]
        }
    }
    return $values
}

proc kit::range_of {items} {
    set indices {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend indices $index
    }
    return $indices
}
