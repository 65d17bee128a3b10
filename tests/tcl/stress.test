package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench stress.tcl]
set stress_cases [file join $root tests cases stress]
set stress_scratch [file join $root build test stress]
file delete -force $stress_scratch
file mkdir $stress_scratch

# largest allowed value of a row in the limits files
proc row_limit {figure} {
    foreach path [list [file join $::root signoff sampler.limits.toml] [file join $::root signoff sampler.toml]] {
        set text [spice::text_of $path]
        foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} $text] {
            if {[regexp "figure\\s*=\\s*\"$figure\"" $block] && [regexp {\nmax\s*=\s*([0-9.eE+-]+)} $block -> value]} {
                return $value
            }
        }
    }
    error "no row with a max for $figure"
}

# kit MOSFETs as high resistances, so that the sources alone set every terminal
set standins {
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1
rdg d g 1e9
rds d s 1e9
rsb s b 1e9
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1
rdg d g 1e9
rds d s 1e9
rsb s b 1e9
.ends
}

# runs cell, called as xt on nets, in a deck with the given sources; the
# netlist of the cell is what the bench reads, so it may differ from the deck's
proc run_case {name netlist nets sources stop {deck_netlist ""}} {
    set work [file join $::stress_scratch $name]
    file mkdir $work
    set path [file join $work cell.spice]
    set file [open $path w]
    puts -nonewline $file $netlist
    close $file
    set devices [stress::devices [stress::read_netlist $path] cell xt $nets]
    set windows [list [list all 0 [spice::number $stop]]]
    lassign [stress::control $devices $windows] saves measures
    if {$deck_netlist eq ""} {
        set deck_netlist $netlist
    }
    set deck "* stress case $name\n$::standins$deck_netlist\n$sources\nxt $nets cell\n$saves"
    append deck ".control\ntran 1p $stop 0 5p\n$measures\n.endc\n.end\n"
    return [stress::measure $deck $devices $windows $work case]
}

# figure lines as a dict, and the worst line of each kind over the whole run
proc figures {lines} {
    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
        foreach label {{largest voltage} {nfet body lead} {pfet junction lead}} {
            if {[regexp "^  $label (\\S+) V, (\\S+) (\\w+) over (\\w+) at (\\S+) ns" $line -> value device first second time]
                    && ![dict exists $result $label]} {
                dict set result $label [list $device $first $second $time]
            }
        }
    }
    return $result
}

set one_nfet ".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n.ends\n"
set one_pfet ".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=0.42\n.ends\n"

# sources for terminals of one device: high on first, low on second, zero elsewhere, peaking at 1 ns
proc pair_sources {first second high low} {
    set text ""
    foreach terminal {d g s b} {
        set peak [expr {$terminal eq $first ? $high : $terminal eq $second ? $low : 0}]
        append text "v$terminal $terminal 0 pwl(0 0 1n $peak 2n 0)\n"
    }
    return $text
}

set case 0
foreach {first second name} {d g drain:gate d s drain:source d b drain:body g s gate:source g b gate:body s b source:body} {
    incr case
    lassign [split $name :] over under
    test stress-pair-$case "a peak between $over and $under is read with the right device, pair and time" -body {
        set result [figures [run_case pair_$first$second $one_nfet {d g s b} [pair_sources $first $second 1.0 -0.7] 2n]]
        list [dict get $result vmax_v] {*}[lrange [dict get $result {largest voltage}] 0 2] \
            [format %.3f [lindex [dict get $result {largest voltage}] 3]]
    } -result [list 1.7000 xt.xm1 $over $under 1.000]
}

test stress-pair-7 {the pair is named the other way round when the second terminal leads} -body {
    set result [figures [run_case pair_gd $one_nfet {d g s b} [pair_sources g d 1.0 -0.7] 2n]]
    lrange [dict get $result {largest voltage}] 0 2
} -result {xt.xm1 gate drain}

test stress-hand-1 {an RC-charged drain against a falling gate matches the hand value} -body {
    set sources "vsupply supply 0 pwl(0 0 1p 1.2)\nrd supply d 1k\ncd d 0 1p\nvg g 0 pwl(0 0 2n -0.6)\nvs s 0 0\nvb b 0 0\n"
    set result [figures [run_case hand_rc $one_nfet {d g s b} $sources 2n]]
    set hand [expr {1.2 * (1 - exp(-2.0)) + 0.6}]
    list [expr {abs([dict get $result vmax_v] - $hand) < 0.002}] {*}[lrange [dict get $result {largest voltage}] 0 2]
} -result {1 xt.xm1 drain gate}

test stress-hand-2 {an nfet body on a divider leads its source by the hand value} -body {
    set sources "vtop top 0 1.8\nr1 top b 50k\nr2 b 0 10k\nvs s 0 0.05\nvd d 0 0.12\nvg g 0 0\n"
    set result [figures [run_case hand_nbody $one_nfet {d g s b} $sources 1n]]
    set hand [expr {1.8 * 10 / 60.0 - 0.05}]
    list [expr {abs([dict get $result vbody_fwd_v] - $hand) < 0.001}] {*}[lrange [dict get $result {nfet body lead}] 0 2]
} -result {1 xt.xm1 body source}

test stress-hand-3 {a pfet drain over its well on a divider leads by the hand value} -body {
    set sources "vtop top 0 1.8\nr1 top b 10k\nr2 b 0 50k\nvs s 0 1.45\nvd d 0 1.62\nvg g 0 0\n"
    set result [figures [run_case hand_pbody $one_pfet {d g s b} $sources 1n]]
    set hand [expr {1.62 - 1.8 * 50 / 60.0}]
    list [expr {abs([dict get $result vbody_fwd_p_v] - $hand) < 0.001}] {*}[lrange [dict get $result {pfet junction lead}] 0 2]
} -result {1 xt.xm1 drain body}

test stress-hand-4 {an nfet body below its source and drain gives a negative lead, not zero} -body {
    set sources "vd d 0 0.5\nvg g 0 0\nvs s 0 0.4\nvb b 0 0.1\n"
    dict get [figures [run_case reverse_body $one_nfet {d g s b} $sources 1n]] vbody_fwd_v
} -result -0.3000

# two devices with unequal peaks, listed in either order
set two_devices {
.subckt cell A B C D E
XFIRST A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XSECOND C D 0 E sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XWELL A E C E sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
}
set two_swapped {
.subckt cell A B C D E
XWELL A E C E sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XSECOND C D 0 E sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XFIRST A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
}

test stress-order-1 {the larger peak wins whichever device comes first} -body {
    set sources "va a 0 1.2\nvb b 0 0\nvc c 0 1.5\nvd d 0 0\nve e 0 0.2\n"
    set forward [figures [run_case order_forward $two_devices {a b c d e} $sources 1n]]
    set backward [figures [run_case order_backward $two_swapped {a b c d e} $sources 1n]]
    list [lindex [dict get $forward {largest voltage}] 0] [lindex [dict get $backward {largest voltage}] 0]
} -result {xt.xsecond xt.xsecond}

test stress-order-2 {the larger peak wins when the values change places} -body {
    set sources "va a 0 1.5\nvb b 0 0\nvc c 0 1.2\nvd d 0 0\nve e 0 0.2\n"
    set forward [figures [run_case order_forward_2 $two_devices {a b c d e} $sources 1n]]
    set backward [figures [run_case order_backward_2 $two_swapped {a b c d e} $sources 1n]]
    list [lindex [dict get $forward {largest voltage}] 0] [lindex [dict get $backward {largest voltage}] 0]
} -result {xt.xfirst xt.xfirst}

test stress-order-3 {body leads of two nfets are compared in both orders} -body {
    set result {}
    foreach {e name} {0.25 body_second 0.0 body_first} {
        # XFIRST's body leads its drain A by 0.3 V, XSECOND's leads its drain C by e + 0.2 V
        set sources "va a 0 -0.3\nvb b 0 0\nvc c 0 -0.2\nvd d 0 0\nve e 0 $e\n"
        foreach {netlist order} [list $::two_devices forward $::two_swapped backward] {
            set lines [run_case ${name}_$order $netlist {a b c d e} $sources 1n]
            lappend result [dict get [figures $lines] vbody_fwd_v] [lrange [dict get [figures $lines] {nfet body lead}] 0 2]
        }
    }
    set result
} -result {0.4500 {xt.xsecond body drain} 0.4500 {xt.xsecond body drain} 0.3000 {xt.xfirst body drain} 0.3000 {xt.xfirst body drain}}

set two_pfets {
.subckt cell A B C W
XLEFT A 0 B W sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XRIGHT C 0 B W sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
}
set two_pfets_swapped {
.subckt cell A B C W
XRIGHT C 0 B W sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XLEFT A 0 B W sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
}

test stress-order-4 {junction leads of two pfets are compared in both orders} -body {
    set result {}
    foreach {a c name} {1.95 1.88 left 1.88 1.95 right} {
        set sources "va a 0 $a\nvb b 0 1.8\nvc c 0 $c\nvw w 0 1.8\n"
        foreach {netlist order} [list $::two_pfets forward $::two_pfets_swapped backward] {
            set lines [run_case pfet_${name}_$order $netlist {a b c w} $sources 1n]
            lappend result [dict get [figures $lines] vbody_fwd_p_v] [lrange [dict get [figures $lines] {pfet junction lead}] 0 2]
        }
    }
    set result
} -result {0.1500 {xt.xleft drain body} 0.1500 {xt.xleft drain body} 0.1500 {xt.xright drain body} 0.1500 {xt.xright drain body}}

test stress-order-5 {the devices with the largest voltages are listed largest first, in either order} -body {
    set result {}
    set sources "va a 0 1.2\nvb b 0 0\nvc c 0 1.5\nvd d 0 0\nve e 0 0.2\n"
    foreach {netlist order} [list $::two_devices forward $::two_swapped backward] {
        set lines [run_case ranking_$order $netlist {a b c d e} $sources 1n]
        set start [lsearch -glob $lines "devices with the largest voltages*"]
        lappend result [lmap line [lrange $lines [expr {$start + 1}] [expr {$start + 3}]] {lrange $line 0 2}]
    }
    set result
} -result {{{1.5000 V, xt.xsecond} {1.3000 V, xt.xwell} {1.2000 V, xt.xfirst}} {{1.5000 V, xt.xsecond} {1.3000 V, xt.xwell} {1.2000 V, xt.xfirst}}}

test stress-order-6 {devices on the same pair of nets are listed once, by the first of them} -body {
    set netlist ".subckt cell A B C\nXONE A B 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\nXTWO B A 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\nXTHREE C 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n.ends\n"
    set lines [run_case ranking_shared $netlist {a b c} "va a 0 1.5\nvb b 0 -0.3\nvc c 0 1.0\n" 1n]
    set start [lsearch -glob $lines "devices with the largest voltages*"]
    lmap line [lrange $lines [expr {$start + 1}] [expr {$start + 2}]] {lrange $line 0 5}
} -result {{1.8000 V, xt.xone drain over gate} {1.0000 V, xt.xthree drain over gate}}

test stress-limit-1 {a peak 1 mV past the stress limit reads past it} -body {
    set peak [expr {[row_limit stress.vmax_v] + 0.001}]
    set result [figures [run_case past_vmax $one_nfet {d g s b} [pair_sources d g $peak 0] 2n]]
    list [dict get $result vmax_v] [expr {[dict get $result vmax_v] > [row_limit stress.vmax_v]}]
} -result {1.9510 1}

test stress-limit-2 {an nfet body lead 1 mV past its limit reads past it} -body {
    set lead [expr {[row_limit stress.vbody_fwd_v] + 0.001}]
    set result [figures [run_case past_nbody $one_nfet {d g s b} "vd d 0 0\nvg g 0 0\nvs s 0 0\nvb b 0 $lead\n" 1n]]
    list [dict get $result vbody_fwd_v] [expr {[dict get $result vbody_fwd_v] > [row_limit stress.vbody_fwd_v]}]
} -result {0.3010 1}

test stress-limit-3 {a pfet source lead 1 mV past its limit reads past it} -body {
    set lead [expr {[row_limit stress.vbody_fwd_p_v] + 0.001}]
    set result [figures [run_case past_pbody $one_pfet {d g s b} "vd d 0 1.8\nvg g 0 0\nvs s 0 [expr {1.8 + $lead}]\nvb b 0 1.8\n" 1n]]
    list [dict get $result vbody_fwd_p_v] [expr {[dict get $result vbody_fwd_p_v] > [row_limit stress.vbody_fwd_p_v]}]
} -result {0.1010 1}

test stress-limit-4 {a peak 1 mV inside the stress limit reads inside it} -body {
    set peak [expr {[row_limit stress.vmax_v] - 0.001}]
    dict get [figures [run_case inside_vmax $one_nfet {d g s b} [pair_sources d g $peak 0] 2n]] vmax_v
} -result 1.9490

test stress-save-1 {a terminal that the run did not save stops the bench} -body {
    set bench_netlist ".subckt cell D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\nXM2 D G FLOAT B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n.ends\n"
    run_case unsaved $bench_netlist {d g s b} [pair_sources d g 1 0] 2n $::one_nfet
} -returnCodes error -match glob -result {*did not save every terminal*xt.float*}

test stress-run-1 {a transient that cannot run stops the bench} -body {
    run_case loop $one_nfet {d g s b} "vd d 0 1\nvd2 d 0 2\nvg g 0 0\nvs s 0 0\nvb b 0 0\n" 1n
} -returnCodes error -match regexp -result {did not run|ngspice failed on \S+loop/case.cir}

test stress-netlist-1 {a two-level netlist gives every MOSFET with its nets} -body {
    stress::devices [stress::read_netlist [file join $stress_cases hierarchy.spice]] top xt {VDD 0 IN OUT}
} -result {{xt.xi1.xn1 n {in out 0 0}} {xt.xi1.m2 n {out in xt.xi1.mid 0}} {xt.xi2.xn1 n {out in 0 vdd}} {xt.xi2.m2 n {in out xt.xi2.mid vdd}} {xt.xp1 p {out in vdd vdd}}}

test stress-netlist-13 {a flat cell with wire resistance gives its devices on the split nets} -body {
    stress::devices [stress::read_netlist [file join $stress_cases flat_rc.spice]] flat xt {d s g gd b}
} -result {{xt.x0 n {xt.d__1 gd xt.d__1 b}} {xt.x2 n {s g xt.d__2 b}}}

test stress-netlist-2 {every node pair of the two-level netlist is measured once} -body {
    llength [stress::node_pairs [stress::devices [stress::read_netlist [file join $stress_cases hierarchy.spice]] top xt {vdd 0 in out}]]
} -result 12

foreach {case file message} {
    3 three_nodes.spice {*XN1 has 3 nodes, not 4*}
    4 no_ends.spice {*.subckt top has no .ends*}
    5 unknown_cell.spice {*no subcircuit missing_cell*}
    6 stray.spice {*lies outside any .subckt*}
    7 unknown_model.spice {*cannot tell whether model mystery*}
    8 garbled.spice {*cannot read '42 A B'*}
    9 absent.spice {*cannot read*absent.spice*}
    12 include.spice {*cannot follow .include*}
} {
    test stress-netlist-$case "a bad netlist ($file) is refused" -body {
        stress::devices [stress::read_netlist [file join $stress_cases $file]] top xt {a b c d}
    } -returnCodes error -match glob -result $message
}

test stress-netlist-10 {a call with the wrong number of nodes is refused} -body {
    stress::devices [stress::read_netlist [file join $stress_cases hierarchy.spice]] top xt {vdd 0 in}
} -returnCodes error -match glob -result {*calls top with 3 nodes for 4 ports*}

test stress-netlist-11 {a netlist with no MOSFET under the cell is refused} -body {
    set path [file join $stress_scratch empty.spice]
    set file [open $path w]
    puts $file ".subckt top A B\nR1 A B 1k\n.ends"
    close $file
    stress::devices [stress::read_netlist $path] top xt {a b}
} -returnCodes error -result {no MOSFET under top}

# corner parameters of tt
set tt_parameters {vdd 1.8 vcm 0.9 vid_pp 0.8 fs 60e6 t_track 2.5e-9}

test stress-stimulus-1 {four segments of eight periods each, with a first window} -body {
    set stimulus [stress::stimulus $tt_parameters {sine square plus minus}]
    set result [list [format %.3f [expr {[dict get $stimulus stop] * 1e9}]]]
    foreach window [dict get $stimulus windows] {
        lassign $window name from to
        lappend result $name [format %.3f [expr {$from * 1e9}]] [format %.3f [expr {$to * 1e9}]]
    }
    set result
} -result {534.333 first 0.000 17.667 sine 0.000 127.300 square 127.300 260.633 plus 260.633 393.967 minus 393.967 534.333}

test stress-stimulus-2 {an unknown segment is refused} -body {
    stress::stimulus $tt_parameters {sine ramp}
} -returnCodes error -result {unknown input segment 'ramp' (known: sine square plus minus)}

test stress-stimulus-3 {no segment is refused} -body {
    stress::stimulus $tt_parameters {}
} -returnCodes error -result {no input segment given}

test stress-stimulus-4 {a missing or garbled corner parameter is refused} -body {
    list [catch {stress::stimulus [dict remove $tt_parameters fs] {plus}} first] $first \
        [catch {stress::stimulus [dict replace $tt_parameters vcm 0.9x] {plus}} second] $second
} -result {1 {parameter fs is not set} 1 {parameter vcm is '0.9x', not a positive number}}

test stress-stimulus-5 {a track phase that fills the period is refused} -body {
    stress::stimulus [dict replace $tt_parameters t_track 16.6e-9] {plus}
} -returnCodes error -match glob -result {t_track * leaves no hold phase*}

test stress-scale-1 {the bootstrap capacitors of the sampler are scaled in area} -body {
    exec make -s -C $root build/netlist/sampler.spice
    set output [file join $stress_scratch scaled.spice]
    set count [stress::scale_capacitors [file join $root build netlist sampler.spice] 1.15 $output]
    regexp -line -nocase {^xcb .*$} [spice::text_of $output] line
    list $count [lrange $line 0 5]
} -result {1 {XCB T BP sky130_fd_pr__cap_mim_m3_1 W=5.8981 L=5.8981}}

test stress-scale-2 {a netlist without a bootstrap capacitor, or a bad factor, is refused} -body {
    list [catch {stress::scale_capacitors [file join $stress_cases hierarchy.spice] 1.15 [file join $stress_scratch none.spice]} first] $first \
        [catch {stress::scale_capacitors [file join $stress_cases hierarchy.spice] -1 [file join $stress_scratch none.spice]} second] $second
} -match glob -result {1 {no bootstrap capacitor xcb in *hierarchy.spice} 1 {STRESS_CB_SCALE is '-1', not a positive number}}

# the whole bench on a stand-in sampler whose one device sits between INP and INN
proc run_bench {name input} {
    set work [file join $::stress_scratch $name]
    file mkdir $work
    set header [file join $work header.spice]
    set file [open $header w]
    puts $file "* stand-in header\n.param vdd=1.8 vcm=0.9 vid_pp=0.8 fs=60e6 t_track=2.5e-9 r_source=100 c_load=5e-15"
    puts $file $::standins
    close $file
    set netlist [file join $work cells.spice]
    set file [open $netlist w]
    puts $file ".subckt sampler VDD VSS INP INN OUTP OUTN TRACK\nXM1 INP INN INP INN sky130_fd_pr__nfet_01v8 L=0.15 W=0.42"
    puts $file "R1 INP OUTP 1meg\nR2 INN OUTN 1meg\nR3 TRACK VSS 1meg\nR4 VDD VSS 1meg\n.ends"
    close $file
    set environment [list SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$work SIGNOFF_VDD=1.8 \
        SIGNOFF_VCM=0.9 SIGNOFF_VID_PP=0.8 SIGNOFF_FS=60000000.0 SIGNOFF_T_TRACK=2.5e-09]
    if {$input ne ""} {
        lappend environment STRESS_INPUT=$input
    }
    return [exec env {*}$environment tclsh [file join $::root bench stress.tcl] 2>@1]
}

test stress-bench-1 {the whole bench gives 0.4 V from INP to INN in each DC segment with the right sign} -body {
    set text [run_bench bench_dc {plus minus}]
    set result {}
    foreach name {plus minus} {
        regexp "window $name,\[^\n\]*\n  largest voltage (\\S+) V, xdut.xm1 (\\w+) over (\\w+)" $text -> value first second
        lappend result $name [format %.3f $value] $first $second
    }
    set result
} -result {plus 0.400 drain gate minus 0.400 gate drain}

test stress-bench-2 {the square and sine segments reach full scale} -body {
    set text [run_bench bench_ac {sine square}]
    set result {}
    foreach name {sine square} {
        regexp "window $name,\[^\n\]*\n  largest voltage (\\S+) V" $text -> value
        lappend result $name [format %.3f $value]
    }
    set result
} -result {sine 0.400 square 0.400}

test stress-bench-3 {the bench stops with status 2 without its netlist} -body {
    list [catch {exec env SIGNOFF_NETLIST= SIGNOFF_HEADER=x SIGNOFF_DIR=x tclsh [file join $root bench stress.tcl]} message] \
        [string match {*SIGNOFF_NETLIST is not set*} $message] [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 1 CHILDSTATUS 2}

test stress-bench-4 {an unknown input segment stops the bench} -body {
    run_bench bench_bad {plus ramp}
} -returnCodes error -match glob -result {*unknown input segment 'ramp'*}

cleanupTests
