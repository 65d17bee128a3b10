package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench resstring_res.tcl]
set resbench_cases [file join $root tests cases resstring]
set resbench_kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

proc resbench_case {name} {
    return [file join $::resbench_cases $name]
}

# taps and verdict of each row
proc resbench_verdicts {rows} {
    set result {}
    foreach row $rows {
        lappend result [lindex $row 0] [lindex $row 4]
    }
    return $result
}

proc resbench_hand {path section width length} {
    set hand [resbench::hand [resbench::library $path $section] $width $length]
    set result [list [format %.3f [dict get $hand ohm]]]
    foreach element [dict get $hand elements] {
        lappend result [dict get $element name] [format %.3f [dict get $element ohm]]
    }
    return $result
}

proc resbench_run {args} {
    set work [file join $::root build test resstring_res [incr ::resbench_runs]]
    file delete -force $work
    return [resbench::main [list -work $work {*}$args]]
}
set resbench_runs 0

# hand value: body 300 * 4.31 / 0.25 less 0.3% at 27 C = 5156.484, head 400 / 0.4 = 1000
test resbench-hand-1 {round-number card at 0.35 um, narrow-width term included} -body {
    resbench_hand [resbench_case models.lib.spice] tt 0.35 4.06
} -result {6156.484 rhead 1000.000 rbody 5156.484}
test resbench-hand-2 {round-number card at 0.69 um, narrow-width term gone} -body {
    resbench_hand [resbench_case models.lib.spice] tt 0.69 10.0
} -result {5296.603 rhead 506.329 rbody 4790.273}

# kit card at tt: weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152, leff = 4.307,
# body 325 * 4.307 / 0.326152 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5) = 4285.216,
# head 345.8312 / (0.326152 + 0.1558) = 717.564
test resbench-hand-3 {the kit's res_high_po at the demo's size} -body {
    resbench_hand $resbench_kit tt 0.35 4.06
} -result {5002.780 rhead 717.564 rbody 4285.216}

# faulty cards
test resbench-hand-4 {head and body that do not join} -body {
    resbench_hand [resbench_case faulty.lib.spice] open 0.35 4.06
} -returnCodes error -result "sky130_fd_pr__res_high_po: the resistors do not run in series from r0 to r1"
test resbench-hand-5 {a model term that the hand value does not take} -body {
    resbench_hand [resbench_case faulty.lib.spice] narrowed 0.35 4.06
} -returnCodes error -match glob -result "*faulty.lib.spice:14: model body_model has narrow, which the hand value does not take"
test resbench-hand-6 {parameters that refer to each other} -body {
    resbench_hand [resbench_case faulty.lib.spice] circular 0.35 4.06
} -returnCodes error -match glob -result "parameter * depends on itself"
test resbench-hand-7 {models without the card} -body {
    resbench_hand [resbench_case faulty.lib.spice] empty 0.35 4.06
} -returnCodes error -result "the models hold no sky130_fd_pr__res_high_po"
test resbench-hand-8 {a corner that the models lack} -body {
    resbench_hand [resbench_case models.lib.spice] ss 0.35 4.06
} -returnCodes error -match glob -result "*models.lib.spice has no section ss"

# expressions in the kit's notation
test resbench-expression-1 {nominal value with the statistical term switched off} -body {
    resbench::evaluate {{325.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)} \
        [list {corner_factor 1 process_mc_factor 1 mc_pr_switch 0}]
} -result 325.0
test resbench-expression-2 {whole numbers divide as reals, scale suffixes read} -body {
    resbench::evaluate {1/2 + 2k*max(1,floor(1.5))} {}
} -result 2000.5
test resbench-expression-3 {a name defined nowhere} -body {
    resbench::evaluate {w+dw} [list {w 1}]
} -returnCodes error -result "no parameter dw"
test resbench-expression-4 {a garbled expression} -body {
    resbench::evaluate {w+*2} [list {w 1}]
} -returnCodes error -result "cannot evaluate 'w+*2'"
test resbench-expression-5 {Tcl substitution is not passed through} -body {
    resbench::evaluate {[exit 3]} {}
} -returnCodes error -result "cannot read '\[exit 3\]'"

# limits of the judgement around a 5000 Ohm hand value
test resbench-judge-1 {just inside the upper bound} -body {
    resbench_verdicts [resbench::judge 5000.0 {{T0-T1 5499.0}} 0.10]
} -result {T0-T1 pass}
test resbench-judge-2 {just past the upper bound} -body {
    resbench_verdicts [resbench::judge 5000.0 {{T0-T1 5501.0}} 0.10]
} -result {T0-T1 miss}
test resbench-judge-3 {just inside the lower bound} -body {
    resbench_verdicts [resbench::judge 5000.0 {{T0-T1 4501.0}} 0.10]
} -result {T0-T1 pass}
test resbench-judge-4 {just past the lower bound} -body {
    resbench_verdicts [resbench::judge 5000.0 {{T0-T1 4499.0}} 0.10]
} -result {T0-T1 miss}
test resbench-judge-5 {the sheet resistance alone, 3.77 against 5.00 kOhm} -body {
    resbench_verdicts [resbench::judge 5002.78 {{T0-T1 3770.0}} 0.10]
} -result {T0-T1 miss}
test resbench-judge-6 {twice the hand value} -body {
    resbench_verdicts [resbench::judge 5000.0 {{T0-T1 10000.0}} 0.10]
} -result {T0-T1 miss}
test resbench-judge-7 {a segment measured against its sense} -body {
    resbench_verdicts [resbench::judge 5000.0 {{T0-T1 -5000.0}} 0.10]
} -result {T0-T1 miss}
test resbench-judge-8 {rows stay in string order} -body {
    resbench_verdicts [resbench::judge 5000.0 {{T0-T1 5000.0} {T1-T2 5600.0} {T2-T3 5000.0}} 0.10]
} -result {T0-T1 pass T1-T2 miss T2-T3 pass}

# the worst segment, unequal values in both orders
test resbench-worst-1 {the second segment further off} -body {
    lindex [resbench::worst [resbench::judge 5000.0 {{T0-T1 5200.0} {T1-T2 4700.0}} 0.10]] 0
} -result T1-T2
test resbench-worst-2 {the first segment further off} -body {
    lindex [resbench::worst [resbench::judge 5000.0 {{T0-T1 4700.0} {T1-T2 5200.0}} 0.10]] 0
} -result T0-T1
test resbench-worst-3 {a miss below and a larger miss above} -body {
    lindex [resbench::worst [resbench::judge 5000.0 {{T0-T1 4000.0} {T1-T2 7000.0}} 0.10]] 0
} -result T1-T2

# reading the extracted netlist
test resbench-netlist-1 {ports and segments, dummies included} -body {
    set netlist [resbench::netlist [resbench_case four.spice]]
    list [dict get $netlist name] [dict get $netlist ports] [llength [dict get $netlist resistors]] \
        [dict get [lindex [dict get $netlist resistors] 2] l]
} -result {string {T0 T1 T2 T3 T4 B} 6 4.06}
test resbench-netlist-2 {missing file} -body {
    resbench::netlist [resbench_case absent.spice]
} -returnCodes error -match glob -result "cannot read *absent.spice"
test resbench-netlist-3 {segment line cut short} -body {
    resbench::netlist [resbench_case garbled.spice]
} -returnCodes error -match glob -result "*garbled.spice:5: cannot read 'X2 T3 T4 B sky130_fd_pr__res_high_po_0p35 l='"
test resbench-netlist-4 {a line that is no card} -body {
    resbench::netlist [resbench_case stray_line.spice]
} -returnCodes error -match glob -result "*stray_line.spice:4: cannot read 'ERROR: extraction stopped'"
test resbench-netlist-5 {file cut off before .ends} -body {
    resbench::netlist [resbench_case no_ends.spice]
} -returnCodes error -match glob -result "*no_ends.spice: .subckt string has no .ends"
test resbench-netlist-6 {a device that is no res_high_po} -body {
    resbench::netlist [resbench_case other_device.spice]
} -returnCodes error -match glob -result "*other_device.spice:4: unexpected subcircuit sky130_fd_pr__cap_mim_m3_1"

# reading the ngspice log
test resbench-log-1 {every segment printed} -body {
    resbench::measurements "resistance T0 T1 5.002780e+03\nresistance T1 T2 5.1e+03\n" 2 run.log
} -result {{T0-T1 5002.78} {T1-T2 5100.0}}
test resbench-log-2 {a segment missing} -body {
    resbench::measurements "resistance T0 T1 5.002780e+03\n" 2 run.log
} -returnCodes error -result "ngspice printed no resistance for T1-T2, see run.log"
test resbench-log-3 {a value that is no number} -body {
    resbench::measurements "resistance T0 T1 nan\nresistance T1 T2 \$&r2\n" 2 run.log
} -returnCodes error -result "ngspice printed no resistance for T0-T1, see run.log"

# the whole check; runs on the round-number models load them in a moment
test resbench-main-1 {missing netlist stops before any simulation} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 [resbench_case absent.spice]
} -result 2 -errorOutput "resstring_res: cannot read [resbench_case absent.spice]\n"
test resbench-main-2 {garbled netlist stops before any simulation} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 [resbench_case garbled.spice]
} -result 2 -match glob -errorOutput "resstring_res: *garbled.spice:5: cannot read*"
test resbench-main-3 {a tap that the segment count implies is missing} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 [resbench_case three.spice]
} -result 2 -match glob -errorOutput "resstring_res: T4 is not a port of *three.spice (T0, T1, T2, T3, B)\n"
test resbench-main-4 {a port beyond the taps} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 [resbench_case extra_port.spice]
} -result 2 -match glob -errorOutput "resstring_res: *extra_port.spice has a port SUB beyond the taps T0 to T4 and B\n"
test resbench-main-5 {segment count that is no number} -body {
    resbench_run -width 0.35 -length 4.06 -segments four [resbench_case four.spice]
} -result 2 -errorOutput "resstring_res: -segments = 'four' must be a whole number above zero\n"
test resbench-main-6 {unknown option} -body {
    resbench_run -w 0.35 -length 4.06 -segments 4 [resbench_case four.spice]
} -result 2 -match glob -errorOutput "resstring_res: unknown option -w *"
test resbench-main-7 {models that cannot be read} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 -lib [resbench_case nokit.lib.spice] [resbench_case four.spice]
} -result 2 -match glob -errorOutput "resstring_res: cannot read the models *nokit.lib.spice\n"
test resbench-main-8 {ngspice stops on a width that the models lack} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 -lib [resbench_case models.lib.spice] [resbench_case wide.spice]
} -result 2 -match glob -errorOutput "resstring_res: ngspice failed on *resstring_res.cir (*), see *resstring_res.log\n"
test resbench-main-9 {every segment on the hand value} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 -lib [resbench_case models.lib.spice] [resbench_case four.spice]
} -result 0 -match regexp -output {\nT0-T1 +1 +6156\.48 +6156\.48 +\+0\.00%  pass\n(.*\n)*T3-T4 +1 +6156\.48 +6156\.48 +\+0\.00%  pass\nworst .*: PASS\n$}
test resbench-main-10 {the first segment 10.5% long} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 -lib [resbench_case models.lib.spice] [resbench_case long_first.spice]
} -result 1 -match regexp -output {\nT0-T1 +1 +6156\.48 +6802\.54 +\+10\.49%  miss\n.*\nworst T0-T1: \+10\.49% .* MISS\n$}
test resbench-main-11 {the kit's models, the one run that loads them} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 [resbench_case four.spice]
} -result 0 -match regexp -output {\nT2-T3 +1 +5002\.78 +5002\.78 +\+0\.00%  pass\n}

test resbench-main-12 {a tolerance at which half the hand value would pass} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 -tolerance 0.5 [resbench_case four.spice]
} -result 2 -errorOutput "resstring_res: -tolerance = 0.5 must be below 0.5, so that a factor of 2 never passes\n"
test resbench-main-13 {the widest tolerance that is accepted} -body {
    resbench_run -width 0.35 -length 4.06 -segments 4 -tolerance 0.4999 -lib [resbench_case models.lib.spice] [resbench_case long_first.spice]
} -result 0 -match regexp -output {\nworst T0-T1: \+10\.49% off the hand value, tolerance 49\.99%: PASS\n$}

# width, length and segments from a parameter file
test resbench-params-1 {the demo parameter file gives the demo's string} -body {
    resbench::from_params [file join $root layout resstring_demo.params]
} -result {-width 0.35 -length 4.060 -segments 4}
test resbench-params-2 {a missing parameter file} -body {
    resbench_run -params [resbench_case absent.params] [resbench_case four.spice]
} -result 2 -errorOutput "resstring_res: resstring: cannot read the parameter file [resbench_case absent.params]\n"
test resbench-params-3 {a garbled parameter file} -body {
    resbench_run -params [resbench_case garbled.params] [resbench_case four.spice]
} -result 2 -match glob -errorOutput "resstring_res: resstring: *garbled.params does not hold a dictionary of name and value\n"
test resbench-params-4 {a parameter file that the generator refuses} -body {
    resbench_run -params [resbench_case odd_width.params] [resbench_case four.spice]
} -result 2 -match glob -errorOutput "resstring_res: resstring: width = 0.4 um is not one of the kit widths *\n"
test resbench-params-5 {a length beside a parameter file} -body {
    resbench_run -params [resbench_case four.params] -length 4.06 [resbench_case four.spice]
} -result 2 -errorOutput "resstring_res: -params gives the width, the length and the segments, so -length must not be given with it\n"
test resbench-params-6 {every segment on the hand value, from a parameter file} -body {
    resbench_run -params [resbench_case four.params] -lib [resbench_case models.lib.spice] [resbench_case four.spice]
} -result 0 -match regexp -output {\nT1-T2 +1 +6156\.48 +6156\.48 +\+0\.00%  pass\n}

cleanupTests
