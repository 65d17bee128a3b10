package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench thd.tcl]
source [file join $root tests tcl bench_deck.tcl]

exec make -s -C $root build/netlist/tb_thd.spice

namespace eval thd_bench {
    variable root $::root
    variable deck [file join $root build netlist tb_thd.spice]
    variable limits [file join $root signoff sampler.limits.toml]
    variable scratch [file join $root build test thd_bench]
    variable corner [bench_deck::corner $limits tt]
    variable amplitude [expr {[dict get $corner vid_pp] / 2.0}]
    variable supply_resistance 1e6
}
file delete -force $thd_bench::scratch
file mkdir $thd_bench::scratch

# outputs follow the input difference through a cubic, and a resistor draws the supply current
proc thd_bench::standin {cubic} {
    variable corner
    variable supply_resistance
    set vcm [dict get $corner vcm]
    # ngspice raises a negative base to a power through its magnitude, so the cube is
    # written as a product to keep it odd
    set swing [format {(v(INP,INN) + %.10g * v(INP,INN) * v(INP,INN) * v(INP,INN)) / 2} $cubic]
    return ".subckt sampler VDD VSS INP INN OUTP OUTN TRACK
bp OUTP VSS v = $vcm + $swing
bn OUTN VSS v = $vcm - $swing
rsupply VDD VSS $supply_resistance
.ends
"
}

# runs the deck; returns idd_ua and the sample file
proc thd_bench::run {name cubic} {
    variable deck
    variable corner
    variable scratch
    set folder [file join $scratch $name]
    set cards [bench_deck::params $corner][standin $cubic][bench_deck::body $deck]
    set output [bench_deck::run $folder "thd deck on $name" $cards]
    dict create idd_ua [bench_deck::printed $output idd_ua] samples [file join $folder thd_samples.txt]
}

# thd_dbc of the Tcl post script or of the numpy cross-check, as signoff calls them
proc thd_bench::post {script samples} {
    variable root
    if {$script eq "tcl"} {
        set command [list tclsh [file join $root bench thd.tcl] -samples $samples]
    } else {
        set command [list /usr/bin/python3 [file join $root bench thd_numpy.py] $samples]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        return -code error -errorcode {THD REFUSED} $output
    }
    if {![regexp -line {^thd_dbc = (\S+)$} $output -> figure]} {
        error "no thd_dbc in the output of $script: $output"
    }
    return $figure
}

# the third harmonic over the fundamental is x / (1 + 3x) with x = c A^2 / 4
proc thd_bench::cubic_for {level} {
    variable amplitude
    set ratio [expr {10 ** ($level / 20.0)}]
    expr {4.0 * $ratio / (1.0 - 3.0 * $ratio) / $amplitude ** 2}
}

proc thd_bench::hand_thd {cubic} {
    variable amplitude
    set third [expr {$cubic * $amplitude ** 3 / 4.0}]
    expr {20 * log10($third / ($amplitude + 3.0 * $third))}
}

test thd-bench-1 {a cubic sized for -60 dBc reads the hand THD in both post scripts, and idd reads vdd / R} -body {
    set cubic [thd_bench::cubic_for -60.0]
    set run [thd_bench::run cubic_60 $cubic]
    set hand [thd_bench::hand_thd $cubic]
    set samples [dict get $run samples]
    set idd [expr {[dict get $thd_bench::corner vdd] / $thd_bench::supply_resistance * 1e6}]
    list [bench_deck::within [thd_bench::post tcl $samples] $hand 0.05] \
        [bench_deck::within [thd_bench::post numpy $samples] $hand 0.05] \
        [bench_deck::near [dict get $run idd_ua] $idd 0.005] [format "%.3f %.2f" $hand $idd]
} -result {1 1 1 {-60.000 1.80}}

test thd-bench-2 {a cubic 0.5 dB past the row reads past it, and 0.5 dB inside reads inside} -body {
    set limit [bench_deck::limit $thd_bench::limits thd.thd_dbc max]
    set past [dict get [thd_bench::run cubic_past [thd_bench::cubic_for [expr {$limit + 0.5}]]] samples]
    set inside [dict get [thd_bench::run cubic_inside [thd_bench::cubic_for [expr {$limit - 0.5}]]] samples]
    lmap script {tcl numpy} {
        list [expr {[thd_bench::post $script $past] > $limit}] [expr {[thd_bench::post $script $inside] <= $limit}]
    }
} -result {{1 1} {1 1}}

# the stand-in makes no harmonic, so either the figure is far below any real one or
# the post script has to refuse the record
test thd-bench-3 {with no cubic both post scripts read below -150 dBc or refuse the record} -body {
    set samples [dict get [thd_bench::run linear 0.0] samples]
    lmap script {tcl numpy} {
        if {[catch {thd_bench::post $script $samples} figure options]} {
            if {[dict get $options -errorcode] ne {THD REFUSED} || ![regexp {^thd(-numpy)?: } $figure]} {
                error $figure
            }
            set verdict refused
        } elseif {$figure < -150} {
            set verdict below
        } else {
            set verdict "reads $figure dBc"
        }
    }
} -match regexp -result {^(refused|below) (refused|below)$}

test thd-bench-4 {the record of the -60 dBc run holds 128 samples with the tone at bin 63} -body {
    set samples [file join $thd_bench::scratch cubic_60 thd_samples.txt]
    set lines [split [string trimright [spice::text_of $samples]] \n]
    set record [thd::read_record $samples]
    list [llength [lrange $lines 1 end]] [dict get $record points] [llength [dict get $record values]] \
        [dict get [thd::analyse $record] bin]
} -result {128 128 128 63}

cleanupTests
