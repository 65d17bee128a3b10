package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench mimarray_cap.tcl]
set cases [file join $root tests cases mimarray]

proc case {name} {
    return [file join $::cases $name]
}

# net and verdict of each row, worst first
proc verdicts {rows} {
    set result {}
    foreach row $rows {
        lappend result [lindex $row 0] [lindex $row 5]
    }
    return $result
}

proc run_check {args} {
    set work [file join $::root build test mimarray_cap [incr ::run_count]]
    file delete -force $work
    return [mimcap::main [list -work $work {*}$args]]
}
set run_count 0

test mimcap-unit-1 {a 2.1 um square unit from its area, perimeter and corner terms} -body {
    set terms [mimcap::unit_terms 2.1 2.1]
    list [format %.4f [dict get $terms area]] [format %.4f [dict get $terms perimeter]] \
        [format %.4f [dict get $terms corner]] [format %.4f [mimcap::unit_ff 2.1 2.1]]
} -result {8.8200 1.2600 0.0450 10.1250}

test mimcap-unit-2 {a rectangular unit} -body {
    format %.4f [mimcap::unit_ff 2.0 30.0]
} -result 129.6450

# limits of the judgement: measured less wiring against the hand value
test mimcap-judge-1 {just inside the upper bound} -body {
    verdicts [mimcap::judge {A 100.0} {A 5.0} {A 114.99} 0.10]
} -result {A pass}
test mimcap-judge-2 {just past the upper bound} -body {
    verdicts [mimcap::judge {A 100.0} {A 5.0} {A 115.01} 0.10]
} -result {A miss}
test mimcap-judge-3 {just inside the lower bound} -body {
    verdicts [mimcap::judge {A 100.0} {A 5.0} {A 95.01} 0.10]
} -result {A pass}
test mimcap-judge-4 {just past the lower bound} -body {
    verdicts [mimcap::judge {A 100.0} {A 5.0} {A 94.99} 0.10]
} -result {A miss}
test mimcap-judge-5 {wiring that was not subtracted shows as a miss} -body {
    verdicts [mimcap::judge {A 100.0} {A 0.0} {A 125.0} 0.10]
} -result {A miss}
test mimcap-judge-6 {the second net misses} -body {
    verdicts [mimcap::judge {A 100.0 B 100.0} {A 0.0 B 0.0} {A 100.0 B 111.0} 0.10]
} -result {B miss A pass}
test mimcap-judge-7 {the first net misses} -body {
    verdicts [mimcap::judge {A 100.0 B 100.0} {A 0.0 B 0.0} {A 111.0 B 100.0} 0.10]
} -result {A miss B pass}
test mimcap-judge-8 {the worst of two passing nets, second larger} -body {
    verdicts [mimcap::judge {A 100.0 B 100.0} {A 0.0 B 0.0} {A 103.0 B 95.0} 0.10]
} -result {B pass A pass}
test mimcap-judge-9 {the worst of two passing nets, first larger} -body {
    verdicts [mimcap::judge {A 100.0 B 100.0} {A 0.0 B 0.0} {A 95.0 B 103.0} 0.10]
} -result {A pass B pass}

# reading the extracted netlist
test mimcap-parse-1 {ports, units by top-plate net and wiring by net} -body {
    set netlist [mimcap::parse [case two_nets.spice]]
    list [dict get $netlist name] [dict get $netlist ports] \
        [llength [dict get $netlist units A]] [llength [dict get $netlist units B]] [llength [dict get $netlist units VSS]] \
        [format %.3f [dict get $netlist wiring A]] [format %.3f [dict get $netlist wiring B]]
} -result {pair {A B VSS} 2 2 2 5.250 4.250}
test mimcap-parse-2 {missing file} -body {
    mimcap::parse [case absent.spice]
} -returnCodes error -match glob -result "cannot read *absent.spice"
test mimcap-parse-3 {unit line cut short} -body {
    mimcap::parse [case garbled.spice]
} -returnCodes error -match glob -result "*garbled.spice:4: cannot read 'X1 B VSS sky130_fd_pr__cap_mim_m3_1 l=2 w='"
test mimcap-parse-4 {wiring value that is no number} -body {
    mimcap::parse [case bad_number.spice]
} -returnCodes error -match glob -result "*bad_number.spice:5: '1.2.3f' is not a number*"
test mimcap-parse-5 {a line that is no card} -body {
    mimcap::parse [case stray_line.spice]
} -returnCodes error -match glob -result "*stray_line.spice:5: cannot read 'ERROR: extraction stopped'"
test mimcap-parse-6 {file cut off before .ends} -body {
    mimcap::parse [case no_ends.spice]
} -returnCodes error -match glob -result "*no_ends.spice: .subckt pair has no .ends"

# the whole check; the runs that reach ngspice load the kit once each
test mimcap-main-1 {missing netlist stops before any simulation} -body {
    run_check -w 2 -l 2 -units {A 2 B 2} [case absent.spice]
} -result 2 -errorOutput "mimarray_cap: cannot read [case absent.spice]\n"
test mimcap-main-2 {garbled netlist stops before any simulation} -body {
    run_check -w 2 -l 2 -units {A 2 B 2} [case garbled.spice]
} -result 2 -match glob -errorOutput "mimarray_cap: *garbled.spice:4: cannot read*"
test mimcap-main-3 {a net that is no port} -body {
    run_check -w 2 -l 2 -units {A 2 C 2} [case two_nets.spice]
} -result 2 -match glob -errorOutput "mimarray_cap: C is not a port of *"
test mimcap-main-4 {unit count that is no number} -body {
    run_check -w 2 -l 2 -units {A 2 B two} [case two_nets.spice]
} -result 2 -errorOutput "mimarray_cap: -units: B = 'two' is not a unit count\n"
test mimcap-main-5 {unknown option} -body {
    run_check -width 2 -l 2 -units {A 2 B 2} [case two_nets.spice]
} -result 2 -match glob -errorOutput "mimarray_cap: unknown option -width *"
test mimcap-main-6 {models that cannot be read} -body {
    run_check -w 2 -l 2 -units {A 2 B 2} -lib [case nokit.lib.spice] [case two_nets.spice]
} -result 2 -match glob -errorOutput "mimarray_cap: cannot read the models *nokit.lib.spice\n"
test mimcap-main-7 {both nets on the hand value} -body {
    run_check -w 2 -l 2 -units {A 2 B 2} [case two_nets.spice]
} -result 0 -match regexp -output {\nA +2 +2 +18\.490 +5\.250 +23\.740 +\+0\.00%  pass\n}
test mimcap-main-8 {the second net 10.5% above the hand value} -body {
    run_check -w 2 -l 2 -units {A 2 B 2} [case wide_b.spice]
} -result 1 -match regexp -output {\nB +2 +2 +18\.490 +2\.000 +22\.425 +\+10\.47%  miss\n.*\nworst B: .* MISS\n}

# unit size and counts from a parameter file
test mimcap-params-1 {the demo parameter file gives the demo's units} -body {
    mimcap::from_params [file join $root layout mimarray_demo.params]
} -result {-w 2.1 -l 2.1 -units {OUTP 8 OUTN 8} -ground VSS}
test mimcap-params-2 {unequal counts, the larger net second} -body {
    mimcap::from_params [case uneven.params]
} -result {-w 3.0 -l 2.5 -units {B 2 A 1} -ground AGND}
test mimcap-params-3 {a missing parameter file} -body {
    run_check -params [case absent.params] [case two_nets.spice]
} -result 2 -errorOutput "mimarray_cap: mimarray: cannot read the parameter file [case absent.params]\n"
test mimcap-params-4 {a garbled parameter file} -body {
    run_check -params [case garbled.params] [case two_nets.spice]
} -result 2 -match glob -errorOutput "mimarray_cap: mimarray: *garbled.params does not hold a dictionary of name and value\n"
test mimcap-params-5 {a parameter file that the generator refuses} -body {
    run_check -params [case small_unit.params] [case two_nets.spice]
} -result 2 -errorOutput "mimarray_cap: mimarray: w = 1.995 um is below the kit minimum 2.0 um\n"
test mimcap-params-6 {a unit size beside a parameter file} -body {
    run_check -params [case two_nets.params] -w 2 [case two_nets.spice]
} -result 2 -match glob -errorOutput "mimarray_cap: -params gives the unit size, the units and the ground net, so -w must not be given with it\n"
test mimcap-params-7 {both nets on the hand value, from a parameter file} -body {
    run_check -params [case two_nets.params] [case two_nets.spice]
} -result 0 -match regexp -output {\nA +2 +2 +18\.490 +5\.250 +23\.740 +\+0\.00%  pass\n}

cleanupTests
