package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench thd.tcl]
set thd_cases [file join $root tests cases thd]
set thd_scratch [file join $root build test thd]
file delete -force $thd_scratch
file mkdir $thd_scratch

proc thd_of {name} {
    dict get [thd::analyse [thd::read_record [file join $::thd_cases $name]]] thd_dbc
}

# a record written here: tones as bin, amplitude and phase
proc write_record {name points fin tones} {
    set path [file join $::thd_scratch $name]
    set file [open $path w]
    puts $file "# points $points fs 6e+07 fin $fin"
    for {set index 0} {$index < $points} {incr index} {
        set value 0.0
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * cos(2 * acos(-1) * (($index * $bin) % $points) / $points + $phase)}]
        }
        puts $file [format " %.8e  %.12e" $index $value]
    }
    close $file
    return $path
}

test thd-1 {a third harmonic at 0.001 of the fundamental reads -60 dBc, the hand value} -body {
    expr {abs([thd_of third_60.txt] - (-60.0)) < 0.01}
} -result 1

test thd-2 {a second and a fifth harmonic add in power, as the hand value 20 log10(0.005)} -body {
    expr {abs([thd_of second_fifth.txt] - 20 * log10(0.005)) < 0.01}
} -result 1

test thd-3 {the harmonics of bin 63 of 128 fold to the bins worked by hand} -body {
    lmap harmonic {2 3 4 5 6 7 8 9} {thd::folded_bin $harmonic 63 128}
} -result {2 61 4 59 6 57 8 55}

test thd-4 {a bin that two harmonics share is counted once} -body {
    # at bin 3 of 16 the seventh and ninth harmonics both fold to bin 5
    set path [write_record shared.txt 16 1.125e+07 {3 0.4 0 5 0.004 0}]
    list [thd::folded_bin 7 3 16] [thd::folded_bin 9 3 16] \
        [format %.3f [dict get [thd::analyse [thd::read_record $path]] thd_dbc]]
} -result {5 5 -40.000}

test thd-5 {a larger harmonic reads higher whichever of two bins holds it} -body {
    set first [write_record third_high.txt 128 2.953125e+07 {63 0.4 0 61 0.004 0 59 0.0004 0}]
    set second [write_record fifth_high.txt 128 2.953125e+07 {63 0.4 0 61 0.0004 0 59 0.004 0}]
    lmap path [list $first $second] {
        set levels [dict get [thd::analyse [thd::read_record $path]] levels]
        list [format %.1f [lindex $levels 5]] [format %.1f [lindex $levels 11]]
    }
} -result {{-40.0 -60.0} {-60.0 -40.0}}

foreach {case file message} {
    6 short.txt {*127 samples for a record of 128 points*}
    7 garbled.txt {*garbled.txt:42:*is not a finite value*}
    8 bad_header.txt {*expected '# points N fs FS fin FIN'*}
    9 not_coherent.txt {*not coherent*63.3*}
    10 folds.txt {*harmonic 7 folds onto the fundamental at bin 3*}
    11 absent.txt {*cannot read*absent.txt*}
} {
    test thd-$case "a bad record ($file) is refused" -body {
        thd_of $file
    } -returnCodes error -match glob -result $message
}

test thd-12 {a tone 1e-5 of a bin off is still coherent, 2e-5 is not} -body {
    set inside [write_record inside.txt 128 [expr {63 * (1 + 0.9e-5) * 6e7 / 128}] {63 0.4 0 61 0.0004 0}]
    set outside [write_record outside.txt 128 [expr {63 * (1 + 1.1e-5) * 6e7 / 128}] {63 0.4 0 61 0.0004 0}]
    list [catch {thd::analyse [thd::read_record $inside]}] [catch {thd::analyse [thd::read_record $outside]} message] \
        [string match {*not coherent*} $message]
} -result {0 1 1}

test thd-13 {a bin that shares a factor with the record length is not coherent} -body {
    thd::analyse [thd::read_record [write_record even.txt 128 [expr {62 * 6e7 / 128}] {62 0.4 0}]]
} -returnCodes error -match glob -result {*not coherent*}

test thd-14 {the post script prints the figure once and stops with status 2 on a bad record} -body {
    set good [exec tclsh [file join $root bench thd.tcl] -samples [file join $thd_cases third_60.txt]]
    set status [catch {exec tclsh [file join $root bench thd.tcl] -samples [file join $thd_cases short.txt]} message]
    list [regexp -all -line {^thd_dbc = -60\.000$} $good] $status [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 1 CHILDSTATUS 2}

test thd-15 {the post script reads the run folder that signoff names} -body {
    file copy -force [file join $thd_cases second_fifth.txt] [file join $thd_scratch thd_samples.txt]
    exec env SIGNOFF_DIR=$thd_scratch tclsh [file join $root bench thd.tcl]
} -match glob -result {*thd_dbc = -46.021*}

cleanupTests
