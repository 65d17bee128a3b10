package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study sweep.tcl]
set study_cases [file join $root tests cases study]

proc study_corner {name} {
    foreach corner [kit::corners [file join $::root signoff sampler.limits.toml]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

proc study_kit {name} {
    set logs [dict create]
    foreach path [glob [file join $::study_cases kit $name *.out]] {
        dict set logs [file rootname [file tail $path]] $path
    }
    return [kit::values [study_corner $name] $logs]
}

set tt_kit [study_kit tt]
set ss_kit [study_kit ss_cold]

test study-model-1 {kT/C of the pair at 1 pF and 27 C is sqrt(2kT/C), 91.04 uV by hand} -body {
    set value [model::ktc 1e-12 300.15]
    expr {abs($value / 91.04e-6 - 1) < 0.002}
} -result 1

test study-model-2 {kT/C refuses a zero capacitance and a negative temperature} -body {
    list [catch {model::ktc 0 300}] [catch {model::ktc 1e-12 -1}]
} -result {1 1}

test study-model-3 {interpolation returns the measured value at a measured width and lies between neighbours} -body {
    set at [model::at $tt_kit cj 0.84]
    set between [model::at $tt_kit cj 1.2]
    list [expr {$at == [lindex [dict get $tt_kit cj] 1]}] \
        [expr {$between > [lindex [dict get $tt_kit cj] 1] && $between < [lindex [dict get $tt_kit cj] 2]}]
} -result {1 1}

test study-model-4 {a width outside the measured range is refused} -body {
    list [catch {model::at $tt_kit cj 0.41} low] [catch {model::at $tt_kit cj 108} high] $high
} -result {1 1 {width 108 um lies outside the measured 0.42 to 107.52 um}}

test study-model-5 {an unknown switch form is refused} -body {
    model::size $ss_kit $tt_kit [study_corner ss_cold] nokit 40
} -returnCodes error -result {unknown switch form 'nokit' (boost or plain)}

test study-model-6 {ss_cold at 40 fF: the track-and-hold switch stays at the 0.84 um floor, the plain switch has no solution} -body {
    set corner [study_corner ss_cold]
    set boost [model::point $ss_kit $tt_kit $corner boost 40]
    set plain [model::point $ss_kit $tt_kit $corner plain 40]
    list [dict get $boost width] [expr {[dict get $boost bandwidth] >= 1e9}] \
        [dict get $plain width] [string match {*widest measured 107.52 um} [dict get $plain reason]]
} -result {0.84 1 {} 1}

test study-model-7 {the plain switch at ss_cold has no overdrive at 1 fF, where c_load alone sets the bandwidth} -body {
    set point [model::size $ss_kit $tt_kit [study_corner ss_cold] plain 1]
    list [dict get $point width] [string match {no overdrive at *} [dict get $point reason]]
} -result {{} 1}

test study-model-7b {just past no overdrive: the plain switch at tt and 2 fF has a solution with a few mV of overdrive} -body {
    set corner [study_corner tt]
    set width [dict get [model::size $tt_kit $tt_kit $corner plain 2] width]
    lassign [model::drive $tt_kit $corner plain $width] swing overdrive
    list [expr {$width ne ""}] [expr {$overdrive > 0 && $overdrive < 0.01}]
} -result {1 1}

test study-model-8 {widening stops one grid step past the target: 1 GHz at the width, below it 0.01 um narrower} -body {
    set corner [study_corner tt]
    set width [dict get [model::size $tt_kit $tt_kit $corner boost 200] width]
    list [expr {$width > 0.84}] \
        [expr {[model::bandwidth $tt_kit $tt_kit $corner boost 200 $width] >= 1e9}] \
        [expr {[model::bandwidth $tt_kit $tt_kit $corner boost 200 [expr {$width - 0.01}]] < 1e9}]
} -result {1 1 1}

test study-model-9 {bandwidth at the floor is 1 / (2 pi (Ron + r_source) C) from the kit values by hand} -body {
    set corner [study_corner tt]
    set ron [lindex [dict get $tt_kit ron_boost] 1]
    set cj [dict get $tt_kit cj]
    set cov [dict get $tt_kit cov]
    # drawn plate for 40 fF at the tt fit, then the node: switch drain, four
    # dummy terminals and overlaps at 0.42 um, the off copy's drain and overlap
    set side [expr {sqrt(40 / [dict get $tt_kit mim_ca]) - [dict get $tt_kit mim_dw]}]
    set hold [expr {[dict get $tt_kit mim_ca] * ($side + [dict get $tt_kit mim_dw]) ** 2}]
    set node [expr {2 * [lindex $cj 1] + 4 * [lindex $cj 0] + 4 * [lindex $cov 0] + [lindex $cov 1]}]
    set hand [expr {1 / (2 * acos(-1) * ($ron + 100) * ($hold + 5 + $node) * 1e-15)}]
    expr {abs([model::bandwidth $tt_kit $tt_kit $corner boost 40 0.84] / $hand - 1) < 1e-9}
} -result 1

test study-model-10 {the widest measured device still short of 1 GHz is reported with its bandwidth} -body {
    set point [model::point $ss_kit $tt_kit [study_corner ss_cold] plain 1000]
    list [dict get $point width] [regexp {^0\.\d+ GHz at the widest measured 107.52 um$} [dict get $point reason]]
} -result {{} 1}

test study-model-11 {the terms add up as a root sum, with kT/C only in the total} -body {
    set terms [model::terms $tt_kit $tt_kit [study_corner tt] boost 40 0.84]
    set squares 0.0
    foreach key {overlap_c injection_c injection_wl injection_vt overlap_ov} {
        set squares [expr {$squares + [dict get $terms $key] ** 2}]
    }
    list [expr {abs(sqrt($squares) / [dict get $terms mismatch] - 1) < 1e-12}] \
        [expr {abs(sqrt($squares + [dict get $terms ktc] ** 2) / [dict get $terms total] - 1) < 1e-12}]
} -result {1 1}

test study-model-12 {model mismatch at tt and 40 fF within 1.5 times of the committed 40-pair Monte Carlo} -body {
    set simulated [study::sigma [study::offsets [file join $study_cases montecarlo tt_c40.out] 40]]
    set predicted [dict get [model::terms $tt_kit $tt_kit [study_corner tt] boost 40 0.84] mismatch]
    set ratio [expr {$predicted / $simulated}]
    if {$ratio > 1.5 || $ratio < 1 / 1.5} {
        error [format "model %.4f mV against Monte Carlo %.4f mV, ratio %.3f" \
            [expr {$predicted * 1e3}] [expr {$simulated * 1e3}] $ratio]
    }
    set ratio
} -match glob -result *

test study-model-13 {the sizing model within 2% of the committed small-signal run at tt, 43 fF and 0.84 um with wiring} -body {
    set measured [dict get [kit::parse_log [file join $study_cases bandwidth tt_c43.out] {gain_db bandwidth}] bandwidth]
    set corner [study_corner tt]
    set loaded [study::wired $corner [expr {43 * $study::wiring}]]
    set ratio [expr {[model::bandwidth $tt_kit $tt_kit $loaded boost 43 0.84] / $measured}]
    expr {abs($ratio - 1) < 0.02}
} -result 1

test study-model-14 {the small-signal deck holds one half with its wiring and finds the -3 dB point from the low-frequency gain} -body {
    set deck [study::bandwidth_deck [study_corner tt] $tt_kit 43 0.84 18.288]
    list [regexp -line {^\* track bandwidth at tt, 43 fF, 0.84 um, wiring 18.288 fF,} $deck] \
        [regexp -line {^cw out 0 1.8288e-14$} $deck] [regexp -line {^x1 src in out other track half$} $deck] \
        [regexp -line {^meas ac bandwidth when vdb\(out\)=\$&corner_db$} $deck]
} -result {1 1 1 1}

cleanupTests
