package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench track_fit.tcl]
source [file join $root study kit.tcl]
source [file join $root tests tcl hand_line.tcl]
set bench_scratch [file join $root build test track_bench]
file delete -force $bench_scratch
file mkdir $bench_scratch

# the track deck as xschem writes it, built here if the netlist step has not run yet
exec make -s -C $root build/netlist/tb_track.spice
set deck_path [file join $root build netlist tb_track.spice]
set limits_path [file join $root signoff sampler.limits.toml]

# minimum of the bandwidth row in the limits file
proc bandwidth_limit {} {
    set text [spice::text_of $::limits_path]
    foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} $text] {
        if {[regexp {figure\s*=\s*"track\.bw_ghz"} $block] && [regexp {\nmin\s*=\s*([0-9.eE+-]+)} $block -> value]} {
            return $value
        }
    }
    error "no bandwidth row with a min in $::limits_path"
}

# deck cards with every subcircuit of the block dropped, as signoff drops them
proc deck_body {} {
    set body ""
    set inside 0
    foreach line [split [spice::text_of $::deck_path] \n] {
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

# the tt parameters of the limits file as .param cards
proc corner_params {} {
    foreach corner [kit::corners $::limits_path] {
        if {[dict get $corner name] eq "tt"} {
            set cards ".param vdd=[dict get $corner vdd]\n"
            foreach name {vcm vid_pp fs t_track t_read r_source c_load} {
                append cards ".param $name=[dict get $corner $name]\n"
            }
            return $cards
        }
    }
    error "no tt corner in $::limits_path"
}

# a stand-in for the block: each half a source resistance, one or two RC sections and a
# fixed boost, so that the deck finds G and BP where it probes them
proc standin {name sections} {
    set text "* stand-in $name\n"
    append text ".subckt standin_half IN OUT\n"
    append text "vboost g bp 1.6\n"
    append text "rbp bp 0 1k\n"
    if {[llength $sections] == 2} {
        lassign $sections resistance capacitance
        append text "r1 IN OUT $resistance\nc1 OUT 0 $capacitance\n"
    } else {
        lassign $sections r1 c1 r2 c2
        append text "r1 IN mid $r1\nc1 mid 0 $c1\nr2 mid OUT $r2\nc2 OUT 0 $c2\n"
    }
    append text ".ends\n"
    append text ".subckt sampler VDD VSS INP INN OUTP OUTN TRACK\n"
    append text "xhp INP OUTP standin_half\nxhn INN OUTN standin_half\n.ends\n"
    return $text
}

# runs the deck on a stand-in and returns the fitted line
proc run_standin {name sections} {
    set work [file join $::bench_scratch $name]
    file mkdir $work
    set deck [file join $work run.sp]
    set channel [open $deck w]
    puts $channel "* track deck on $name"
    puts -nonewline $channel [corner_params]
    puts -nonewline $channel [standin $name $sections]
    puts -nonewline $channel [deck_body]
    close $channel
    set previous [pwd]
    cd $work
    set status [catch {exec ngspice -b run.sp > run.out 2>@1} message]
    cd $previous
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    return [track::fit [track::read_table [file join $work track_gains.txt]]]
}

# source, switch and hold of one half for a single pole at pole_ghz, 45 fF plus c_load
proc one_pole {pole_ghz} {
    set capacitance [expr {45e-15 + 5e-15}]
    set total [expr {1.0 / (2 * acos(-1) * $pole_ghz * 1e9 * $capacitance)}]
    return [list [expr {$total - 100.0}] 45e-15]
}

test track-bench-1 {a stand-in pole at 0.95 GHz reads within 1% and fails the row} -body {
    set figure [dict get [run_standin pole_0p95 [one_pole 0.95]] bw_ghz]
    list [expr {abs($figure / 0.95 - 1.0) < 0.01}] [expr {$figure < [bandwidth_limit]}]
} -result {1 1}

test track-bench-2 {a stand-in pole at 1.00 GHz reads within 1%} -body {
    set figure [dict get [run_standin pole_1p00 [one_pole 1.00]] bw_ghz]
    expr {abs($figure - 1.0) < 0.01}
} -result 1

test track-bench-3 {the low-frequency gain of a plain RC reads 1 within 0.5%} -body {
    set gain [dict get [run_standin pole_1p00_gain [one_pole 1.00]] gain0]
    expr {abs($gain - 1.0) < 0.005}
} -result 1

# two RC sections; the hand value is the same least-squares line through the exact
# 1/|H|^2 of the ladder at the seven tones, with r_source in the first section
test track-bench-4 {two RC sections read as the line through the ladder's exact response} -body {
    set r1 1500.0
    set c1 20e-15
    set r2 1000.0
    set c2 [expr {40e-15 + 5e-15}]
    set figure [dict get [run_standin two_sections [list $r1 $c1 $r2 40e-15]] bw_ghz]
    set ra [expr {$r1 + 100.0}]
    set xs {}
    set ys {}
    foreach frequency {0.8e9 0.9e9 1.0e9 1.1e9 1.25e9 1.5e9 2.0e9} {
        set w [expr {2 * acos(-1) * $frequency}]
        set real [expr {1.0 - $w * $w * $ra * $c1 * $r2 * $c2}]
        set imaginary [expr {$w * ($ra * $c1 + $r2 * $c2 + $ra * $c2)}]
        lappend xs [expr {($frequency / 1e9) ** 2}]
        lappend ys [expr {$real * $real + $imaginary * $imaginary}]
    }
    set hand [hand_line_bandwidth $xs $ys]
    list [expr {abs($figure / $hand - 1.0) < 0.005}] [format %.3f $hand]
} -result {1 1.127}

# one percent either side of the row: the bench reads a plain pole about 0.3% low, so the
# figures land on the side of the minimum that the pole does
test track-bench-6 {stand-in poles at 0.99 and 1.01 GHz fall either side of the row} -body {
    set low [dict get [run_standin pole_0p99 [one_pole 0.99]] bw_ghz]
    set high [dict get [run_standin pole_1p01 [one_pole 1.01]] bw_ghz]
    set limit [bandwidth_limit]
    list [expr {$low < $limit}] [expr {$high >= $limit}] [expr {abs($low / 0.99 - 1.0) < 0.01}] [expr {abs($high / 1.01 - 1.0) < 0.01}]
} -result {1 1 1 1}

test track-bench-5 {the deck writes one line for each of the seven tones} -body {
    llength [track::read_table [file join $::bench_scratch pole_1p00 track_gains.txt]]
} -result 7

cleanupTests
