#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root bench extracted_half.tcl]

namespace eval probe {
    variable here $::here
    variable root $::root
    variable figures {
        droop {droop_mv step_error_mv switched_mv}
        stress {vmax_v vbody_fwd_v vbody_fwd_p_v}
    }
    variable usage "usage: tclsh study/probes/layout1/probe.tcl ?-work build/probe-layout1?
    ?-corners {ff_cold ss_hot}? ?-cores N? ?-simulate 1? VARIANT ..."
}

proc probe::variants {} {
    variable here
    set table [dict create]
    foreach line [split [spice::text_of [file join $here variants.txt]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5} {
            error "variants.txt: '$line' is not name, loads and three sizes"
        }
        lassign $line name loads mbh mbi cw
        if {$loads ni {none junctions extracted layout devices}} {
            error "variants.txt: $name has unknown loads '$loads'"
        }
        if {$loads eq "layout" && $mbh ne "-" && (![string is double -strict $mbh] || $mbh <= 0)} {
            error "variants.txt: $name has the size '$mbh'"
        }
        if {$loads ni {layout devices}} {
            foreach value [list $mbh $mbi $cw] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "variants.txt: $name has the size '$value'"
                }
            }
        }
        dict set table $name [dict create loads $loads mbh $mbh mbi $mbi cw $cw]
    }
    return $table
}

# capacitance between each pair of nets that touches BP or NW, summed over
# every C card of the extracted half
proc probe::well_loads {half path} {
    set sums [dict create]
    foreach capacitor [extracted::capacitors $half $path] {
        lassign $capacitor first second farads
        set ends [lsort [list $first $second]]
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        if {"BP" ni $ends && "NW" ni $ends} {
            continue
        }
        if {![dict exists $sums $ends]} {
            dict set sums $ends 0.0
        }
        dict set sums $ends [expr {[dict get $sums $ends] + $farads}]
    }
    if {![dict exists $sums {BP VDD}] || ![dict exists $sums {NW VSS}]} {
        error "$path: no capacitance from BP to VDD or from NW to VSS"
    }
    return $sums
}

proc probe::resize {cards device pattern replacement} {
    set found 0
    set result {}
    foreach line $cards {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $device]} {
            if {![regsub -all -nocase $pattern $line $replacement line]} {
                error "$device carries no '$pattern'"
            }
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        error "the schematic's sampler_half has $found cards named $device"
    }
    return $result
}

# the extracted half with MBH, the nfet from BP to VSS gated by HOLD, made
# wider; its junctions follow the schematic's rule for a single finger
proc probe::layout_half {extracted width} {
    set found 0
    set text ".subckt sampler_half [join [dict get $extracted ports]]\n"
    foreach card [dict get $extracted cards] {
        set line [lindex $card 1]
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lrange $words 1 4]] eq {bp hold vss vss}} {
            set area [format %.4g [expr {$width * 0.29}]]
            set perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
            set line "[lrange $words 0 5] ad=$area pd=$perimeter as=$area ps=$perimeter w=$width l=0.15"
            incr found
        }
        append text $line\n
    }
    if {$found != 1} {
        error "the extracted half has $found nfets from BP to VSS gated by HOLD"
    }
    return $text.ends\n
}

# the schematic's half with the variant's sizes and linear capacitors, the
# extracted half itself, or its devices without any extracted capacitor
proc probe::variant_half {schematic extracted extracted_path variant} {
    switch -- [dict get $variant loads] {
        layout {
            if {[dict get $variant mbh] eq "-"} {
                return [dict get $extracted text]
            }
            return [layout_half $extracted [dict get $variant mbh]]
        }
        devices {
            set text ".subckt sampler_half [join [dict get $extracted ports]]\n"
            foreach card [dict get $extracted cards] {
                if {![regexp -nocase {^c} [lindex $card 1]]} {
                    append text [lindex $card 1]\n
                }
            }
            return $text.ends\n
        }
    }
    set cards {}
    foreach card [dict get $schematic cards] {
        lappend cards [lindex $card 1]
    }
    set cards [resize $cards XMBH {\mW=[0-9.]+} "W=[dict get $variant mbh]"]
    set cards [resize $cards XMBI {\mW=[0-9.]+} "W=[dict get $variant mbi]"]
    set side [dict get $variant cw]
    set cards [resize $cards XCW {\mW=[0-9.]+ L=[0-9.]+} "W=$side L=$side"]

    switch -- [dict get $variant loads] {
        none {
            set loads {}
        }
        junctions {
            set loads {{BP VDD} 20e-15 {NW VSS} 15e-15}
        }
        extracted {
            set loads [well_loads $extracted $extracted_path]
        }
    }
    set index 0
    dict for {pair farads} $loads {
        lappend cards [format "CLOAD%d %s %s %.4gf" [incr index] {*}$pair [expr {$farads * 1e15}]]
    }
    set text ".subckt sampler_half [join [dict get $schematic ports]]\n"
    append text [join $cards \n]\n.ends\n
    return $text
}

proc probe::write_variant {name half work} {
    variable root
    variable figures
    set folder [file join $work $name]
    file mkdir $folder
    set netlist [file join $folder sampler.spice]
    extracted::write_file $netlist [extracted::swap_half [file join $root build netlist sampler.spice] $half]

    set entries [extracted::bench_entries [file join $root signoff sampler.toml]]
    set config [file join $folder probe.toml]
    set text "include = \"signoff/sampler.limits.toml\"\nname = \"sampler-probe-$name\"\n\n"
    append text "\[\[cell\]\]\nname = \"sampler\"\nlayout = \"\"\nschematic = \[\"$netlist\"\]\n"
    foreach bench [dict keys $figures] {
        append text "\n\[\[bench\]\]\n"
        foreach line [dict get $entries $bench] {
            if {[regexp {^deck\s*=\s*"([^"]+)"$} $line -> deck]} {
                set written [file join $folder [file tail $deck]]
                extracted::write_file $written [extracted::swap_half [file join $root $deck] $half]
                set line "deck = \"$written\""
            }
            append text $line\n
        }
    }
    extracted::write_file $config $text
    return $config
}

proc probe::cards_of {half} {
    set lines {}
    foreach card [dict get $half cards] {
        lappend lines [string tolower [join [regexp -all -inline {\S+} [lindex $card 1]]]]
    }
    return $lines
}

# each run must have simulated the variant's half, not the schematic's
proc probe::check_cells {folder bench corner half} {
    set cells [file join $folder spec $bench $corner cells.spice]
    if {[catch {extracted::find_half $cells} found]} {
        return $found
    }
    if {[cards_of $found] ne [cards_of $half]} {
        return "$cells: sampler_half differs from the variant's"
    }
    return ""
}

proc probe::options {arguments} {
    variable usage
    set options [dict create -work build/probe-layout1 -corners {ff_cold ss_hot} -cores [exec nproc] -simulate 1]
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] ne "-"} {
            lappend names $word
            continue
        }
        if {![dict exists $options $word] || ![llength $arguments]} {
            error "unknown option or missing value: $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $word $value
    }
    set cores [dict get $options -cores]
    if {![string is integer -strict $cores] || $cores < 1} {
        error "-cores must be a whole number (1 or more), not '$cores'"
    }
    if {![llength $names]} {
        error "no variant named\n$usage"
    }
    dict set options names $names
    return $options
}

proc probe::main {arguments} {
    variable root
    variable here
    variable figures
    if {[catch {
        set options [options $arguments]
        set table [variants]
        set work [file normalize [dict get $options -work]]
        set schematic [extracted::find_half [file join $root build netlist sampler.spice]]
        set extracted_path [file join $root build extracted sampler_half.spice]
        set extracted [extracted::read_extracted $extracted_path]
        set runs {}
        set halves [dict create]
        foreach name [dict get $options names] {
            if {![dict exists $table $name]} {
                error "variants.txt has no variant $name"
            }
            set text [variant_half $schematic $extracted $extracted_path [dict get $table $name]]
            file mkdir [file join $here $name]
            extracted::write_file [file join $here $name sampler_half.spice] $text
            set half [dict create text $text]
            set config [write_variant $name $half $work]
            dict set halves $name [extracted::find_half [file join $work $name sampler.spice]]
            foreach bench [dict keys $figures] {
                foreach corner [dict get $options -corners] {
                    set folder [file join $work runs $name $bench-$corner]
                    file delete -force $folder $folder.out
                    file mkdir [file dirname $folder]
                    lappend runs [list [list $name $bench $corner] $folder.out \
                        [list env OMP_NUM_THREADS=1 signoff sim $config $bench --corner $corner --schematic -j 1 --out $folder]]
                }
            }
        }
    } message]} {
        puts stderr "probe: $message"
        return 2
    }
    if {![dict get $options -simulate]} {
        puts "decks and configurations in $work"
        return 0
    }

    set cores [dict get $options -cores]
    puts "[llength $runs] runs of signoff sim, at most $cores at once"
    set started [clock milliseconds]
    set statuses [extracted::run_all $runs $cores]
    puts [format "took %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # a missed row exits with 1 and still prints its figures
    set failures {}
    set results [dict create]
    foreach run $runs {
        lassign $run key log
        lassign $key name bench corner
        set status [dict get $statuses $key]
        if {$status ni {0 1}} {
            lappend failures "$name $bench at $corner: signoff exited with $status, see $log"
            continue
        }
        set problem [check_cells [file rootname $log] $bench $corner [dict get $halves $name]]
        if {$problem ne ""} {
            lappend failures $problem
            continue
        }
        if {[catch {extracted::read_figures $log $bench $corner [dict get $figures $bench]} values]} {
            lappend failures $values
            continue
        }
        dict for {figure value} $values {
            dict set results $name $corner $figure $value
        }
    }

    foreach name [dict get $options names] {
        set lines {}
        foreach corner [dict get $options -corners] {
            foreach bench [dict keys $figures] {
                foreach figure [dict get $figures $bench] {
                    if {[dict exists $results $name $corner $figure]} {
                        lappend lines "$corner $figure [dict get $results $name $corner $figure]"
                    } else {
                        lappend lines "$corner $figure missing"
                    }
                }
            }
        }
        extracted::write_file [file join $here $name results.txt] [join $lines \n]\n
        puts "$name\n  [join $lines "\n  "]"
    }
    if {[llength $failures]} {
        puts stderr "probe: failed runs:\n[join $failures \n]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [probe::main $argv]
}
