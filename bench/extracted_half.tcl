#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval extracted {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ports {VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF}
    variable pairs {{IN OUT} {INX OUT} {IN INX}}
    variable figures {
        track {bw_ghz}
        droop {droop_mv step_error_mv switched_mv}
        stress {vmax_v vbody_fwd_v vbody_fwd_p_v}
    }
    variable views {extracted schematic}
    variable usage "usage: tclsh bench/extracted_half.tcl ?-work build/extracted-benches?
    ?-corners {ff_cold ff_hot ss_hot}? ?-cores N? ?-simulate 1? EXTRACTED.spice"
}

# sampler_half in a netlist: its ports, its cards, the lines of its block and
# every card outside any subcircuit; stops unless there is exactly one
proc extracted::find_half {path} {
    set found {}
    set outside {}
    set current ""
    foreach card [spice::cards $path] {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} {
                error "$path:$number: .subckt inside .subckt $current"
            }
            set current [lindex $words 1]
            if {[string equal -nocase $current sampler_half]} {
                lappend found [dict create ports [lrange $words 2 end] cards {} first $number last ""]
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq ""} {
                error "$path:$number: .ends outside any .subckt"
            }
            if {[string equal -nocase $current sampler_half]} {
                lset found end [dict replace [lindex $found end] last $number]
            }
            set current ""
            continue
        }
        if {$current eq ""} {
            lappend outside $card
        } elseif {[string equal -nocase $current sampler_half]} {
            set half [lindex $found end]
            dict lappend half cards $card
            lset found end $half
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    if {[llength $found] == 0} {
        error "$path holds no .subckt sampler_half"
    }
    if {[llength $found] > 1} {
        error "$path defines sampler_half [llength $found] times"
    }
    return [dict replace [lindex $found 0] outside $outside]
}

# the extracted half, checked against the schematic's ports; .global cards are
# carried along, and anything else outside the subcircuit stops the script
proc extracted::read_extracted {path} {
    variable ports
    set half [find_half $path]
    set given [dict get $half ports]
    if {[string tolower $given] ne [string tolower $ports]} {
        error "$path: sampler_half has the ports '$given', not the schematic's '$ports'"
    }
    set globals {}
    foreach card [dict get $half outside] {
        lassign $card number line
        set head [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$head eq ".global"} {
            lappend globals $line
        } elseif {$head ne ".end"} {
            error "$path:$number: '$line' lies outside sampler_half, and the benches would lose it"
        }
    }
    set lines [split [spice::text_of $path] \n]
    set block [lrange $lines [dict get $half first]-1 [dict get $half last]-1]
    dict set half text [join [concat $globals $block] \n]\n
    return $half
}

# a node of an RC netlist such as OUT__3 is a piece of the net OUT
proc extracted::net_of {node} {
    regsub {__.*$} [string toupper $node] "" net
    return $net
}

# every C card of the half as {net net farads}, its nets read as whole nets
proc extracted::capacitors {half path} {
    set found {}
    foreach card [dict get $half cards] {
        lassign $card number line
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || [catch {spice::number [lindex $words 3]} farads]} {
            error "$path:$number: cannot read the capacitor '$line'"
        }
        lappend found [list [net_of [lindex $words 1]] [net_of [lindex $words 2]] $farads]
    }
    return $found
}

# capacitance in farads between each pair of nets, over every C card of the half
proc extracted::coupling {half pairs path} {
    set sums [dict create]
    foreach pair $pairs {
        dict set sums $pair 0.0
    }
    foreach capacitor [capacitors $half $path] {
        lassign $capacitor first second farads
        foreach pair $pairs {
            if {[lsort [list $first $second]] eq [lsort [string toupper $pair]]} {
                dict set sums $pair [expr {[dict get $sums $pair] + $farads}]
            }
        }
    }
    return $sums
}

# count and total of the C cards, which tell the extracted half from the schematic's
proc extracted::capacitance {half path} {
    set count 0
    set total 0.0
    foreach capacitor [capacitors $half $path] {
        incr count
        set total [expr {$total + [lindex $capacitor 2]}]
    }
    return [list $count [format %.6g $total]]
}

proc extracted::nodes {half} {
    variable ports
    set nodes [string toupper $ports]
    foreach card [dict get $half cards] {
        lassign $card number line
        set positional {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        if {[regexp -nocase {^[crl]} $line]} {
            set positional [lrange $positional 0 1]
        } else {
            set positional [lrange $positional 0 end-1]
        }
        foreach node $positional {
            lappend nodes [string toupper $node]
        }
    }
    return [lsort -unique $nodes]
}

# the schematic file with its own sampler_half block replaced by the extracted one
proc extracted::swap_half {path half} {
    set own [find_half $path]
    set lines [split [spice::text_of $path] \n]
    set before [lrange $lines 0 [dict get $own first]-2]
    set after [lrange $lines [dict get $own last] end]
    return [join $before \n]\n[dict get $half text][join $after \n]
}

# every net that the deck probes inside either half must exist in the extracted one
proc extracted::check_probes {text half bench} {
    set known [nodes $half]
    foreach {match instance net} [regexp -all -inline -nocase {\mxdut\.(xh[pn])\.([^\s()]+)} $text] {
        if {[string toupper $net] ni $known} {
            error "the $bench bench probes $net inside $instance, and the extracted sampler_half has no such net"
        }
    }
}

proc extracted::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# the [[bench]] entries of the sign-off configuration, each as its key lines
proc extracted::bench_entries {config} {
    set entries [dict create]
    set lines {}
    set inside 0
    set text [split [spice::text_of $config] \n]
    lappend text {[end]}
    foreach line $text {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {![regexp {^name\s*=\s*"([^"]+)"$} [lindex $lines 0] -> name]} {
                    error "$config: a \[\[bench\]\] entry that does not begin with its name"
                }
                dict set entries $name $lines
            }
            set inside [expr {$line eq {[[bench]]}}]
            set lines {}
            continue
        }
        if {$inside && $line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    return $entries
}

# decks, block netlist and configuration for the extracted runs, in work
proc extracted::write_benches {half work} {
    variable root
    variable figures
    set entries [bench_entries [file join $root signoff sampler.toml]]
    file mkdir $work
    set netlist [file join $work sampler.spice]
    write_file $netlist [swap_half [file join $root build netlist sampler.spice] $half]

    set config [file join $work sampler_extracted.toml]
    set text "include = \"signoff/sampler.limits.toml\"\nname = \"sampler-extracted-half\"\n\n"
    append text "\[\[cell\]\]\nname = \"sampler\"\nlayout = \"\"\nschematic = \[\"$netlist\"\]\n"
    foreach bench [dict keys $figures] {
        if {![dict exists $entries $bench]} {
            error "signoff/sampler.toml has no bench $bench"
        }
        append text "\n\[\[bench\]\]\n"
        foreach line [dict get $entries $bench] {
            if {[regexp {^deck\s*=\s*"([^"]+)"$} $line -> deck]} {
                set written [file join $work [file tail $deck]]
                set deck_text [swap_half [file join $root $deck] $half]
                check_probes $deck_text $half $bench
                write_file $written $deck_text
                set line "deck = \"$written\""
            }
            append text $line\n
        }
    }
    write_file $config $text
    return $config
}

# commands run side by side from the project's root, at most cores at a time,
# each with its output in its own log; returns each run's exit status
proc extracted::run_all {runs cores} {
    variable root
    variable finished
    set queue $runs
    set running [dict create]
    set statuses [dict create]
    set finished {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $cores} {
            set queue [lassign $queue run]
            lassign $run key log command
            set channel [open [list | sh -c {cd "$1" || exit 2; log=$2; shift 2; exec "$@" > "$log" 2>&1} \
                sh $root $log {*}$command] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list extracted::ended $channel]
            dict set running $channel $key
        }
        vwait extracted::finished
        foreach channel $finished {
            fconfigure $channel -blocking 1
            set status 0
            if {[catch {close $channel} message options]} {
                set code [dict get $options -errorcode]
                set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed: $message"}]
            }
            dict set statuses [dict get $running $channel] $status
            dict unset running $channel
        }
        set finished {}
    }
    return $statuses
}

proc extracted::ended {channel} {
    variable finished
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend finished $channel
    }
}

proc extracted::run_folder {work view bench corner} {
    file join $work runs $view $bench-$corner
}

# signoff sim prints one line 'BENCH CORNER: name=value, ...' for the run, or
# the reason that it failed in place of the values
proc extracted::read_figures {log bench corner names} {
    set text [spice::text_of $log]
    if {![regexp -line "^$bench $corner: (.*)$" $text -> summary]} {
        error "$log: signoff printed no line for $bench at $corner"
    }
    set values [dict create]
    foreach name $names {
        if {![regexp "(?:^|, )$name=(\[^,\\s\]+)(?:,|$)" $summary -> value] || ![string is double -strict $value]} {
            error "$log: no $name in '$summary'"
        }
        dict set values $name $value
    }
    return $values
}

proc extracted::simulate {config work corners cores} {
    variable root
    variable figures
    variable views
    set runs {}
    foreach view $views {
        set source [expr {$view eq "extracted" ? $config : [file join $root signoff sampler.toml]}]
        foreach bench [dict keys $figures] {
            foreach corner $corners {
                set folder [run_folder $work $view $bench $corner]
                file delete -force $folder $folder.out
                file mkdir [file dirname $folder]
                lappend runs [list [list $view $bench $corner] $folder.out \
                    [list env OMP_NUM_THREADS=1 signoff sim $source $bench --corner $corner --schematic -j 1 --out $folder]]
            }
        }
    }
    puts "[llength $runs] runs of signoff sim, at most $cores at once"
    set started [clock milliseconds]
    set statuses [run_all $runs $cores]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # a missed row exits with 1 and still prints its figures
    set results [dict create]
    set failures {}
    foreach run $runs {
        lassign $run key log
        lassign $key view bench corner
        set status [dict get $statuses $key]
        if {$status ni {0 1}} {
            lappend failures "$view $bench at $corner: signoff exited with $status, see $log"
            continue
        }
        if {[catch {read_figures $log $bench $corner [dict get $figures $bench]} values]} {
            lappend failures $values
            continue
        }
        dict set results $key $values
    }
    return [list $results $failures $seconds]
}

# the extracted runs must have simulated the extracted half, not the schematic's
proc extracted::check_cells {half work corners} {
    variable figures
    set wanted [capacitance $half "the extracted netlist"]
    set failures {}
    foreach bench [dict keys $figures] {
        foreach corner $corners {
            set cells [file join [run_folder $work extracted $bench $corner] spec $bench $corner cells.spice]
            if {[catch {capacitance [find_half $cells] $cells} found]} {
                lappend failures $found
            } elseif {$found ne $wanted} {
                lappend failures "$cells: sampler_half has [lindex $found 0] capacitors of [lindex $found 1] F in all,\
                    the extracted one [lindex $wanted 0] of [lindex $wanted 1] F"
            }
        }
    }
    return $failures
}

proc extracted::shown {path} {
    variable root
    set parts [file split $path]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

proc extracted::table {path coupling results corners seconds cores} {
    variable figures
    set lines [list "# sampler_half extracted against the schematic" ""]
    lappend lines "Extracted netlist: [shown $path]." ""
    lappend lines "| nets | capacitance (fF) |" "| --- | --- |"
    dict for {pair farads} $coupling {
        lappend lines [format "| %s to %s | %.4f |" {*}$pair [expr {$farads * 1e15}]]
    }
    lappend lines "" "| bench | figure | corner | extracted | schematic | difference |" "| --- | --- | --- | --- | --- | --- |"
    dict for {bench names} $figures {
        foreach name $names {
            foreach corner $corners {
                set on [dict get $results [list extracted $bench $corner] $name]
                set off [dict get $results [list schematic $bench $corner] $name]
                set difference [format %+.5g [expr {$on - $off}]]
                if {$on == $off} {
                    set difference 0
                }
                lappend lines [format "| %s | %s | %s | %s | %s | %s |" $bench $name $corner $on $off $difference]
            }
        }
    }
    set count [llength [dict keys $results]]
    lappend lines "" [format "%d runs of signoff sim, at most %d at once, took %.0f s." $count $cores $seconds]
    return [join $lines \n]\n
}

proc extracted::options {arguments} {
    variable usage
    set options [dict create -work build/extracted-benches -corners {ff_cold ff_hot ss_hot} -cores "" -simulate 1]
    if {[llength $arguments] % 2 != 1} {
        error "expected option value pairs and one extracted netlist\n$usage"
    }
    foreach {key value} [lrange $arguments 0 end-1] {
        if {![dict exists $options $key]} {
            error "unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    if {[dict get $options -cores] eq ""} {
        dict set options -cores [exec nproc]
    }
    set cores [dict get $options -cores]
    if {![string is integer -strict $cores] || $cores < 1} {
        error "-cores must be a whole number (1 or more), not '$cores'"
    }
    if {[dict get $options -simulate] ni {0 1}} {
        error "-simulate is 0 or 1, not '[dict get $options -simulate]'"
    }
    if {![llength [dict get $options -corners]]} {
        error "-corners names no corner"
    }
    dict set options netlist [lindex $arguments end]
    return $options
}

proc extracted::main {arguments} {
    variable pairs
    if {[catch {
        set options [options $arguments]
        set path [file normalize [dict get $options netlist]]
        set work [file normalize [dict get $options -work]]
        set half [read_extracted $path]
        set coupling [coupling $half $pairs $path]
        set config [write_benches $half $work]
    } message]} {
        puts stderr "extracted_half: $message"
        return 2
    }

    dict for {pair farads} $coupling {
        puts [format "coupling %s to %s: %.4f fF" {*}$pair [expr {$farads * 1e15}]]
    }
    puts "decks and configuration in $work"
    if {![dict get $options -simulate]} {
        return 0
    }

    set corners [dict get $options -corners]
    set cores [dict get $options -cores]
    file delete [file join $work table.md]
    lassign [simulate $config $work $corners $cores] results failures seconds
    lappend failures {*}[check_cells $half $work $corners]
    if {[llength $failures]} {
        puts stderr "extracted_half: no table, because:\n[join $failures \n]"
        return 1
    }
    set text [table $path $coupling $results $corners $seconds $cores]
    write_file [file join $work table.md] $text
    puts -nonewline $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [extracted::main $argv]
}
