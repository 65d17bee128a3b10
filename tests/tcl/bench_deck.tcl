source [file join [file dirname [file normalize [info script]]] .. .. study kit.tcl]

namespace eval bench_deck {}

# deck cards with every subcircuit of the block dropped, as signoff drops them
proc bench_deck::body {deck} {
    set body ""
    set inside 0
    foreach line [split [spice::text_of $deck] \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            append body $line\n
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    return $body
}

proc bench_deck::corner {limits name} {
    foreach corner [kit::corners $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no $name corner in $limits"
}

# the parameters of one corner as .param cards
proc bench_deck::params {corner} {
    set cards ".param vdd=[dict get $corner vdd]\n"
    foreach name {vcm vid_pp fs t_track t_read r_source c_load} {
        append cards ".param $name=[dict get $corner $name]\n"
    }
    return $cards
}

# min or max of the spec row for a figure such as droop.droop_mv
proc bench_deck::limit {path figure bound} {
    foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} [spice::text_of $path]] {
        if {[regexp {\nfigure\s*=\s*"([^"]*)"} $block -> found] && $found eq $figure
                && [regexp "\n$bound\\s*=\\s*(\\S+)" $block -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "no $figure row with a $bound in $path"
}

# a value of a .param card in the deck, such as tedge
proc bench_deck::deck_param {deck name} {
    if {![regexp -line "^\\.param\\s.*\\m$name=(\\S+)" [spice::text_of $deck] -> value]} {
        error "no .param $name in $deck"
    }
    return [spice::number $value]
}

# one ngspice run in a folder of its own; returns what ngspice printed
proc bench_deck::run {folder title cards} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* $title"
    puts -nonewline $channel $cards
    close $channel

    set previous [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp > run.out 2>@1} message]
    cd $previous
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    return [spice::text_of [file join $folder run.out]]
}

proc bench_deck::printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "ngspice printed no value for $name"
    }
    return [expr {double($value)}]
}

# 1 when measured is within tolerance of hand, otherwise both values, so a failure reads as a figure
proc bench_deck::within {measured hand tolerance} {
    if {abs($measured - $hand) <= $tolerance} {
        return 1
    }
    return [format "%.6g against %.6g by hand" $measured $hand]
}

proc bench_deck::near {measured hand fraction} {
    within $measured $hand [expr {$fraction * abs($hand)}]
}
