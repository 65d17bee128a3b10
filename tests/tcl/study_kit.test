package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study kit.tcl]
set kit_limits [file join $root signoff sampler.limits.toml]
set kit_cases [file join $root tests cases study kit]
set kit_scratch [file join $root build test study_kit]
file delete -force $kit_scratch
file mkdir $kit_scratch

proc kit_file {name text} {
    set path [file join $::kit_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc kit_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kit_corner {name} {
    foreach corner [kit::corners $::kit_limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in $::kit_limits"
}

proc kit_deck_names {} {
    set names {nominal gate overlap mim}
    for {set index 0} {$index < 9} {incr index} {
        lappend names threshold_$index
    }
    return $names
}

proc kit_logs {corner} {
    set logs [dict create]
    foreach name [kit_deck_names] {
        dict set logs $name [file join $::kit_cases $corner $name.out]
    }
    return $logs
}

proc kit_values {corner} {
    if {![info exists ::kit_measured($corner)]} {
        set ::kit_measured($corner) [kit::values [kit_corner $corner] [kit_logs $corner]]
    }
    return $::kit_measured($corner)
}

proc kit_at {corner key index} {
    return [lindex [dict get [kit_values $corner] $key] $index]
}

# "within", or the measured and hand values with their ratio
proc kit_ratio {measured hand low high} {
    set ratio [expr {double($measured) / $hand}]
    if {$ratio >= $low && $ratio <= $high} {
        return within
    }
    return [format "measured %.6g, hand %.6g, ratio %.4f outside %g to %g" $measured $hand $ratio $low $high]
}

# corners of the limits file

test kit-corners-1 {five corners with process, supply, temperature and the res and cap corners} -body {
    lmap corner [kit::corners $kit_limits] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
    }
} -result {{tt tt 1.8 27.0 nom nom} {ss_cold ss 1.71 -40.0 high high} {ss_hot ss 1.71 125.0 high high} {ff_cold ff 1.89 -40.0 high high} {ff_hot ff 1.89 125.0 low low}}

test kit-corners-2 {every corner carries the parameters of its inline table} -body {
    lmap corner [kit::corners $kit_limits] {
        lmap key {vcm r_source c_load t_track t_read} {dict get $corner $key}
    }
} -result {{0.9 100.0 5e-15 2.5e-9 8e-9} {0.9 100.0 5e-15 2.5e-9 8e-9} {0.9 100.0 5e-15 2.5e-9 8e-9} {0.9 100.0 5e-15 2.5e-9 8e-9} {0.9 100.0 5e-15 2.5e-9 8e-9}}

set kit_corner_text {kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.9, r_source = 100, c_load = 5e-15}
}

proc kit_corner_case {name changes} {
    set path [kit_file $name.toml [string map $changes $::kit_corner_text]]
    if {[catch {kit::corners $path} message]} {
        return [string map [list $path FILE] $message]
    }
    return $message
}

test kit-corners-3 {the scratch corner that the refusals below change is read} -body {
    kit_corner_case good {}
} -result {{name tt process tt vdd 1.8 temp 27.0 vcm 0.9 r_source 100.0 c_load 5e-15 res nom cap nom}}

test kit-corners-4 {a missing file is refused} -body {
    kit::corners [file join $kit_scratch absent.toml]
} -returnCodes error -match glob -result {cannot read *absent.toml}

test kit-corners-5 {a file without a corner table is refused} -body {
    kit_corner_case nocorner [list {[[corner]]} {[[spec]]}]
} -result {FILE: no [[corner]]}

test kit-corners-6 {a corner without vdd is refused} -body {
    kit_corner_case novdd [list "vdd = 1.8\n" ""]
} -result {FILE:2: corner has no vdd}

test kit-corners-6b {a vdd of zero or below is refused} -body {
    lmap value {0 -1.8} {kit_corner_case zero [list {vdd = 1.8} "vdd = $value"]}
} -result {{FILE:2: vdd must be a positive number} {FILE:2: vdd must be a positive number}}

test kit-corners-7 {a res corner other than high or low is refused} -body {
    kit_corner_case medium [list "temp = 27\n" "temp = 27\nres = \"medium\"\n"]
} -result {FILE:2: res is 'medium', not high or low}

test kit-corners-8 {a process that the kit does not have is refused} -body {
    kit_corner_case nokit [list {process = "tt"} {process = "nokit"}]
} -result {FILE:2: process 'nokit' is not one of tt ss ff sf fs}

test kit-corners-9 {params that is not an inline table is refused} -body {
    kit_corner_case array [list {params = {vcm = 0.9, r_source = 100, c_load = 5e-15}} {params = [0.9, 100, 5e-15]}]
} -result {FILE:7: params is not an inline table}

test kit-corners-10 {a params entry that is not a number is refused} -body {
    kit_corner_case word [list {r_source = 100} {r_source = "low"}]
} -result {FILE:7: cannot read ' r_source = "low"' in params}

test kit-corners-11 {a line that is not key = value is refused} -body {
    kit_corner_case bare [list {vdd = 1.8} {vdd 1.8}]
} -result {FILE:5: cannot read 'vdd 1.8'}

test kit-corners-12 {a spec table ends the last corner, whose keys stay its own} -body {
    set corners [kit_corner_case spec [list "c_load = 5e-15\}\n" "c_load = 5e-15\}\n\[\[spec\]\]\nname = \"bandwidth\"\nvdd = 3.3\nmin = 1.0\n"]]
    set corner [lindex $corners 0]
    list [llength $corners] [dict get $corner name] [dict get $corner vdd] [dict exists $corner min]
} -result {1 tt 1.8 0}

# log reader

set kit_log_text "Circuit: * kit values\nNo. of Data Rows : 1\nron_boost_0 = 2.705317e+03\nvth_boost_0 = 7.744646e-01\nNote: Simulation executed from .control section\n"

test kit-parse-1 {the wanted values of a good log} -body {
    kit::parse $kit_log_text {ron_boost_0 vth_boost_0} log
} -result {ron_boost_0 2705.317 vth_boost_0 0.7744646}

test kit-parse-2 {a wanted value missing from the log is refused} -body {
    kit::parse $kit_log_text {ron_boost_0 vth_boost_0 cj_0} log
} -returnCodes error -result {log: no cj_0 in the output}

test kit-parse-3 {garbled, NaN and infinite values are refused} -body {
    lmap value {1.2.3 7.6x nan -nan NaN inf -inf} {
        catch {kit::parse [string map [list 2.705317e+03 $value] $kit_log_text] {ron_boost_0 vth_boost_0} log} message
        set message
    }
} -result {{log: ron_boost_0 is '1.2.3', not a finite number} {log: ron_boost_0 is '7.6x', not a finite number} {log: ron_boost_0 is 'nan', not a finite number} {log: ron_boost_0 is '-nan', not a finite number} {log: ron_boost_0 is 'NaN', not a finite number} {log: ron_boost_0 is 'inf', not a finite number} {log: ron_boost_0 is '-inf', not a finite number}}

test kit-parse-4 {a value printed twice is refused} -body {
    kit::parse "$kit_log_text\nvth_boost_0 = 7.8e-01\n" {ron_boost_0 vth_boost_0} log
} -returnCodes error -result {log: vth_boost_0 is printed twice}

test kit-parse-5 {an error line anywhere in the log is refused} -body {
    lmap line {{Error: no such vector vth_boost_0} {ERROR: (internal) singular matrix} {error on line 12} {  Error on line 5 :}} {
        catch {kit::parse "$line\n$kit_log_text" {ron_boost_0 vth_boost_0} log} message
        set message
    }
} -result {{log: ngspice reported 'Error: no such vector vth_boost_0'} {log: ngspice reported 'ERROR: (internal) singular matrix'} {log: ngspice reported 'error on line 12'} {log: ngspice reported 'Error on line 5 :'}}

test kit-parse-6 {a line that starts with Errors is refused too} -body {
    kit::parse "Errors found in the deck\n$kit_log_text" {ron_boost_0 vth_boost_0} log
} -returnCodes error -result {log: ngspice reported 'Errors found in the deck'}

test kit-parse-7 {values that are not wanted are passed over, whatever they hold} -body {
    kit::parse "$kit_log_text\ncov_0 = nan\nsum_gate = 1.2.3\n" {vth_boost_0} log
} -result {vth_boost_0 0.7744646}

test kit-parse-8 {a log is read from its file} -body {
    kit::parse_log [kit_file good.out $kit_log_text] {ron_boost_0}
} -result {ron_boost_0 2705.317}

# root reads a file without permissions, so a folder stands for the unreadable log
test kit-parse-9 {a missing or unreadable log is refused} -body {
    file mkdir [file join $kit_scratch folder.out]
    lmap name {absent.out folder.out} {
        catch {kit::parse_log [file join $kit_scratch $name] {ron_boost_0}} message
        string map [list $kit_scratch SCRATCH] $message
    }
} -result {{cannot read SCRATCH/absent.out} {cannot read SCRATCH/folder.out}}

# pair sigma

test kit-sigma-1 {differences 1 2 3 4 give the root of 5/3} -body {
    format %.9f [kit::pair_sigma 10.0 30.0 4 log]
} -result 1.290994449

test kit-sigma-2 {a rounding residue just inside the limit gives zero} -body {
    kit::pair_sigma 2.0 [expr {2.0 - 1.9e-9}] 2 log
} -result 0.0

test kit-sigma-3 {a negative variance just past the limit is refused} -body {
    kit::pair_sigma 2.0 [expr {2.0 - 2.1e-9}] 2 log
} -returnCodes error -result {log: the sums give a negative variance}

test kit-sigma-4 {a clearly negative variance is refused} -body {
    kit::pair_sigma 2.0 0.5 4 log
} -returnCodes error -result {log: the sums give a negative variance}

# model header

proc kit_keep_root {} {
    set ::kit_root_kept [info exists ::env(PDK_ROOT)]
    if {$::kit_root_kept} {
        set ::kit_root_value $::env(PDK_ROOT)
    }
}

proc kit_restore_root {} {
    if {$::kit_root_kept} {
        set ::env(PDK_ROOT) $::kit_root_value
    } else {
        unset -nocomplain ::env(PDK_ROOT)
    }
}

test kit-header-1 {an unset PDK_ROOT is refused} -setup kit_keep_root -body {
    unset -nocomplain ::env(PDK_ROOT)
    kit::header [kit_corner tt] 0
} -cleanup kit_restore_root -returnCodes error -result {PDK_ROOT is not set}

test kit-header-2 {an empty PDK_ROOT is refused} -setup kit_keep_root -body {
    set ::env(PDK_ROOT) ""
    kit::header [kit_corner tt] 0
} -cleanup kit_restore_root -returnCodes error -result {PDK_ROOT is not set}

test kit-header-3 {a PDK_ROOT without the kit is refused with the missing file} -setup kit_keep_root -body {
    set empty [file join $kit_scratch empty_root]
    file mkdir $empty
    set ::env(PDK_ROOT) $empty
    catch {kit::header [kit_corner tt] 0} message
    string map [list $empty EMPTY] $message
} -cleanup kit_restore_root -result {the kit has no EMPTY/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice}

test kit-header-4 {the ss_cold header takes the ss, high and high files and the mismatch switch} -body {
    set lines [split [kit::header [kit_corner ss_cold] 1] \n]
    list [lindex $lines 0] [lmap line [lrange $lines 2 7] {file tail [lindex $line 1]}] [lindex $lines 8]
} -result {{.param MC_MM_SWITCH=1 MC_PR_SWITCH=0} {parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice models_global.spice models_fet.spice models_capacitors.spice} {.temp -40.0}}

# values from the committed logs

test kit-values-1 {a complete set of logs gives every value} -body {
    set values [kit_values tt]
    list [lsort [dict keys $values]] \
        [lmap key {ron_boost ron_plain vth_boost vth_plain cj cov avt} {llength [dict get $values $key]}]
} -result {{amim aov avt awl boost cj corner cov cox length mim_ca mim_dw ron_boost ron_plain vth_boost vth_plain widths} {9 9 9 9 9 9 9}}

test kit-values-2 {each log left out in turn is refused} -body {
    lmap name [kit_deck_names] {
        catch {kit::values [kit_corner tt] [dict remove [kit_logs tt] $name]} message
        set message
    }
} -result {{no nominal log for corner tt} {no gate log for corner tt} {no overlap log for corner tt} {no mim log for corner tt} {no threshold_0 log for corner tt} {no threshold_1 log for corner tt} {no threshold_2 log for corner tt} {no threshold_3 log for corner tt} {no threshold_4 log for corner tt} {no threshold_5 log for corner tt} {no threshold_6 log for corner tt} {no threshold_7 log for corner tt} {no threshold_8 log for corner tt}}

proc kit_edited {deck name pattern replacement} {
    set text [kit_read [file join $::kit_cases tt $deck.out]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "$deck.out has no line '$pattern'"
    }
    set logs [dict replace [kit_logs tt] $deck [kit_file $name $text]]
    catch {kit::values [kit_corner tt] $logs} message
    return [string map [list $::kit_scratch SCRATCH] $message]
}

test kit-values-3 {a nominal log with a value line deleted is refused} -body {
    kit_edited nominal nominal_short.out {^cov_4 = .*\n} ""
} -result {SCRATCH/nominal_short.out: no cov_4 in the output}

test kit-values-4 {a nominal log with a NaN value is refused} -body {
    kit_edited nominal nominal_nan.out {^cj_2 = .*$} "cj_2 = nan"
} -result {SCRATCH/nominal_nan.out: cj_2 is 'nan', not a finite number}

test kit-values-5 {a threshold log without its squares line is refused} -body {
    kit_edited threshold_1 threshold_short.out {^squares_threshold_1 = .*\n} ""
} -result {SCRATCH/threshold_short.out: no squares_threshold_1 in the output}

# hand values from the kit's model cards, at tt where sw_func_tox_lv_ratio and
# sw_func_nsd_pw_cj are 1; W = 0.84 um and L = 0.15 um fall in nshort_model.40

set kit_epsilon0 8.8541878128e-12

# epsrox 3.9 and toxe 4.148E-9 m, alike in every nshort_model bin (models_fet.spice)
set kit_epsrox 3.9
set kit_toxe 4.148e-9

# cgdo 2.449068E-10 F/m, cgdl 0 and cf 1.4067E-12 F/m, nshort_model.40 (models_fet.spice)
set kit_cgdo 2.449068e-10
set kit_cf 1.4067e-12

# cjs = sw_nsd_pw_cj 0.00135 F/m2 (parameters_fet_tt.spice), cjsws 3.67354204E-11 F/m
# and cjswgs 2.38232788E-10 F/m, nshort_model.40 (models_fet.spice)
set kit_cjs 0.00135
set kit_cjsws 3.67354204e-11
set kit_cjswgs 2.38232788e-10

# sw_mm_vth0_sky130_fd_pr__nfet_01v8 3.356e-03 V um and sw_mm_cmim 4.700e-03 um
# (models_global.spice)
set kit_mm_vth0 3.356e-3
set kit_mm_cmim 4.7e-3

# sw_cap_mim_ca 2e-15 F/um2 and sw_cap_mim_dw 1.5e-07 m (parameters_cap_nom.spice),
# plus corner_factor times 2.3e-16 and 9.5e-08 (parameters_cap_high.spice)
set kit_mim_ca_nom 2.0
set kit_mim_dw_nom 0.15
set kit_mim_ca_high 2.23
set kit_mim_dw_high 0.245

# delvto of the sky130_fd_pr__nfet_01v8 subcircuit scales swx_vth by this (models_fet.spice)
proc kit_vth_geometry {width length} {
    expr {(0.008 * 8 / $length + 0.992) * (0.035 * 7 / $width + 0.965) * (0.001 * 56 / ($width * $length) + 0.999)}
}

# the hand value leaves out the inversion charge centroid and poly depletion,
# both of which lower the measured value by several percent
test kit-hand-1 {oxide capacitance below epsilon_ox / toxe} -body {
    kit_ratio [dict get [kit_values tt] cox] [expr {$kit_epsrox * $kit_epsilon0 / $kit_toxe * 1e3}] 0.85 1.0
} -result within

# BSIM4 adds cf to cgdo; cgdl is 0 and the intrinsic off-state charge is below 1e-21 F
test kit-hand-2 {off-state overlap at 0.84 um is (cgdo + cf) W} -body {
    kit_ratio [kit_at tt cov 1] [expr {($kit_cgdo + $kit_cf) * 0.84e-6 * 1e15}] 0.99 1.01
} -result within

# permod = 1, so pd holds the gate edge, which takes cjswgs in place of cjsws;
# the hand value leaves out tcj over the 3 K between tnom 30 and 27 C (0.24%)
test kit-hand-3 {drain junction at zero bias at 0.84 um} -body {
    regexp {ad=(\S+) .* pd=(\S+)} [kit::diffusion 0.84] -> area perimeter
    set hand [expr {($kit_cjs * $area * 1e-12 + $kit_cjsws * ($perimeter - 0.84) * 1e-6
        + $kit_cjswgs * 0.84e-6) * 1e15}]
    kit_ratio [kit_at tt cj 1] $hand 0.99 1.01
} -result within

# 200 pairs leave the sigma about 5% uncertain
test kit-hand-4 {threshold pair coefficient at 0.84 um} -body {
    kit_ratio [kit_at tt avt 1] [expr {sqrt(2.0) * $kit_mm_vth0 * [kit_vth_geometry 0.84 0.15]}] 0.85 1.15
} -result within

test kit-hand-5 {threshold pair coefficient at 6.72 um} -body {
    kit_ratio [kit_at tt avt 4] [expr {sqrt(2.0) * $kit_mm_vth0 * [kit_vth_geometry 6.72 0.15]}] 0.85 1.15
} -result within

test kit-hand-6 {MIM area capacitance and plate growth at tt} -body {
    list [kit_ratio [dict get [kit_values tt] mim_ca] $kit_mim_ca_nom 0.999 1.001] \
        [kit_ratio [dict get [kit_values tt] mim_dw] $kit_mim_dw_nom 0.999 1.001]
} -result {within within}

# the MIM subcircuit draws sw_mm_cmim / sqrt(area), so the pair coefficient per
# root fF is sqrt(2 ca) sw_mm_cmim; 400 pairs leave about 4%
test kit-hand-7 {MIM pair coefficient} -body {
    kit_ratio [dict get [kit_values tt] amim] [expr {sqrt(2.0) * $kit_mm_cmim * sqrt($kit_mim_ca_nom)}] 0.85 1.15
} -result within

# the nfet_01v8 subcircuit draws no oxide or overlap mismatch (its deltox line
# is a comment), so only the threshold draw moves these
test kit-hand-8 {gate and overlap pair coefficients are small} -body {
    set values [kit_values tt]
    list [expr {[dict get $values awl] < 1e-3}] [expr {[dict get $values aov] < 1e-4}]
} -result {1 1}

test kit-hand-9 {MIM area capacitance and plate growth at ss_cold} -body {
    list [kit_ratio [dict get [kit_values ss_cold] mim_ca] $kit_mim_ca_high 0.999 1.001] \
        [kit_ratio [dict get [kit_values ss_cold] mim_dw] $kit_mim_dw_high 0.999 1.001]
} -result {within within}

# second simulation of one device, run once for both cases

proc kit_sweep {path} {
    set rows {}
    foreach line [split [kit_read $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "$path: cannot read '$line'"
        }
        lappend rows $line
    }
    if {[llength $rows] < 3} {
        error "$path: [llength $rows] rows"
    }
    return $rows
}

proc kit_second {} {
    if {[info exists ::kit_second_values]} {
        return $::kit_second_values
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set corner [kit_corner tt]
    set vcm [dict get $corner vcm]
    set gate [expr {$vcm + $kit::boost * [dict get $corner vdd]}]
    set work [file join $::kit_scratch second]
    file delete -force $work

    set deck "* second look at the kit values at tt and 0.84 um\n"
    append deck [kit::header $corner 0]
    append deck "vs s 0 $vcm\nvg g 0 $gate\nvd d 0 $vcm\n"
    append deck [kit::nfet xm d g s s 0.84 0.15]
    append deck ".control\nset num_threads=1\nop\n"
    append deck "dc vd [expr {$vcm - 1e-3}] [expr {$vcm + 1e-3}] 1e-3\nwrdata drain.txt i(vd)\n"
    append deck "alter vd dc = [expr {$vcm + 0.05}]\n"
    append deck "dc vg $vcm [expr {$vcm + 1.8}] 2e-3\nwrdata gate.txt i(vd)\n"
    append deck ".endc\n.end\n"
    spice::run_all [list [list $work second $deck]] 1

    # i(vd) is negative while vd drives the drain
    set drain [kit_sweep [file join $work drain.txt]]
    lassign [lindex $drain 0] low_voltage low_current
    lassign [lindex $drain end] high_voltage high_current
    set resistance [expr {($high_voltage - $low_voltage) / ($low_current - $high_current)}]

    # linear extrapolation from the point of greatest gm, less half of vds
    set sweep [kit_sweep [file join $work gate.txt]]
    set best 0.0
    for {set index 1} {$index < [llength $sweep] - 1} {incr index} {
        lassign [lindex $sweep [expr {$index - 1}]] before_gate before_current
        lassign [lindex $sweep [expr {$index + 1}]] after_gate after_current
        set gm [expr {($before_current - $after_current) / ($after_gate - $before_gate)}]
        if {$gm > $best} {
            set best $gm
            lassign [lindex $sweep $index] best_gate best_current
        }
    }
    if {$best <= 0} {
        error "$work: the gate sweep gives no positive gm"
    }
    set threshold [expr {$best_gate - $vcm + $best_current / $best - 0.025}]
    set ::kit_second_values [dict create ron_boost $resistance vth_boost $threshold]
    return $::kit_second_values
}

test kit-second-1 {on-resistance from the drain slope at vcm against ron_boost at 0.84 um} -body {
    kit_ratio [kit_at tt ron_boost 1] [dict get [kit_second] ron_boost] 0.99 1.01
} -result within

# the maximum-gm extrapolation and the BSIM vth are different definitions
test kit-second-2 {threshold by maximum-gm extrapolation at 50 mV against vth_boost at 0.84 um} -body {
    kit_ratio [kit_at tt vth_boost 1] [dict get [kit_second] vth_boost] 0.85 1.15
} -result within

file delete -force $kit_scratch
cleanupTests
