package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench track_fit.tcl]
source [file join $root tests tcl hand_line.tcl]
set fit_scratch [file join $root build test track_fit]
file delete -force $fit_scratch
file mkdir $fit_scratch

set tones {0.8e9 0.9e9 1.0e9 1.1e9 1.25e9 1.5e9 2.0e9}

proc fit_file {name text} {
    set path [file join $::fit_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# gain table of one real pole at pole_ghz, with a flat low-frequency gain
proc single_pole {pole_ghz {flat 1.0} {tones ""}} {
    if {$tones eq ""} {
        set tones $::tones
    }
    set text ""
    foreach frequency $tones {
        set gain [expr {$flat / sqrt(1.0 + ($frequency / 1e9 / $pole_ghz) ** 2)}]
        append text [format "%.6e %.9f 1.6\n" $frequency $gain]
    }
    return $text
}

proc bandwidth {path} {
    format %.4f [dict get [track::fit [track::read_table $path]] bw_ghz]
}

test track-fit-1 {one pole at 1.00 GHz reads 1.0000} -body {
    bandwidth [fit_file one_ghz.txt [single_pole 1.0]]
} -result 1.0000

test track-fit-2 {one pole at 0.95 GHz reads 0.9500} -body {
    bandwidth [fit_file low.txt [single_pole 0.95]]
} -result 0.9500

test track-fit-3 {the low-frequency gain comes from the intercept, not from the first tone} -body {
    set line [track::fit [track::read_table [fit_file flat.txt [single_pole 1.2 0.97]]]]
    list [format %.5f [dict get $line gain0]] [format %.4f [dict get $line bw_ghz]]
} -result {0.97000 1.2000}

test track-fit-4 {tones in falling order give the same figure as in rising order} -body {
    set rising [bandwidth [fit_file rising.txt [single_pole 1.3]]]
    set falling [bandwidth [fit_file falling.txt [single_pole 1.3 1.0 [lreverse $::tones]]]]
    list $rising $falling
} -result {1.3000 1.3000}

test track-fit-5 {two tables of unequal bandwidth keep their order} -body {
    list [bandwidth [fit_file wide.txt [single_pole 1.6]]] [bandwidth [fit_file narrow.txt [single_pole 0.9]]]
} -result {1.6000 0.9000}

# a second pole at 3 GHz bends 1/gain^2 upwards, so the line through the seven tones reads 0.78 GHz
# where the true -3 dB point lies at 1.06 GHz; the line is worked out here apart from track::fit
test track-fit-6 {two poles read as the least-squares line through 1/gain^2} -body {
    set text ""
    set xs {}
    set ys {}
    foreach frequency $::tones {
        set f [expr {$frequency / 1e9}]
        set inverse [expr {(1.0 + ($f / 1.2) ** 2) * (1.0 + ($f / 3.0) ** 2)}]
        append text [format "%.6e %.9f 1.6\n" $frequency [expr {1.0 / sqrt($inverse)}]]
        lappend xs [expr {$f * $f}]
        lappend ys $inverse
    }
    set hand [hand_line_bandwidth $xs $ys]
    set figure [bandwidth [fit_file two_poles.txt $text]]
    list [expr {abs($figure / $hand - 1.0) < 1e-3}] [format %.3f $hand]
} -result {1 0.779}

test track-fit-7 {a missing table is refused} -body {
    track::read_table [file join $::fit_scratch absent.txt]
} -returnCodes error -match glob -result {cannot read *absent.txt}

test track-fit-8 {a word in place of a gain is refused with its line} -body {
    track::read_table [fit_file word.txt "0.8e9 0.95 1.6\n0.9e9 high 1.6\n1e9 0.9 1.6\n"]
} -returnCodes error -match glob -result {*word.txt:2: 'high' is not a number}

test track-fit-9 {a line with two fields is refused} -body {
    track::read_table [fit_file short_line.txt "0.8e9 0.95 1.6\n0.9e9 0.94\n1e9 0.9 1.6\n"]
} -returnCodes error -match glob -result {*short_line.txt:2: expected frequency, gain and boost*}

test track-fit-10 {two tones are too few for the fit} -body {
    track::read_table [fit_file two.txt "0.8e9 0.95 1.6\n0.9e9 0.94 1.6\n"]
} -returnCodes error -match glob -result {*two.txt: 2 tones, at least 3*}

test track-fit-15 {three tones, the fewest that the fit takes, are read} -body {
    bandwidth [fit_file three.txt [single_pole 1.1 1.0 {0.8e9 1.0e9 1.5e9}]]
} -result 1.1000

test track-fit-11 {an empty table is refused} -body {
    track::read_table [fit_file empty.txt ""]
} -returnCodes error -match glob -result {*empty.txt: 0 tones*}

test track-fit-12 {a zero gain, a negative frequency, a repeated tone and NaN are refused} -body {
    lmap text {
        "0.8e9 0 1.6\n0.9e9 0.9 1.6\n1e9 0.8 1.6\n"
        "-0.8e9 0.9 1.6\n0.9e9 0.9 1.6\n1e9 0.8 1.6\n"
        "0.8e9 0.9 1.6\n0.8e9 0.9 1.6\n1e9 0.8 1.6\n"
        "0.8e9 NaN 1.6\n0.9e9 0.9 1.6\n1e9 0.8 1.6\n"
        "0.8e9 Inf 1.6\n0.9e9 0.9 1.6\n1e9 0.8 1.6\n"
    } {
        catch {track::read_table [fit_file bad.txt [subst -nocommands -novariables $text]]} message
        regsub {^.*bad.txt:} $message {} message
        set message
    }
} -result {{1: gain 0 is not positive} {1: frequency -0.8e9 is not positive} {2: frequency 0.8e9 appears twice} {1: 'NaN' is not a number} {1: 'Inf' is not a number}}

test track-fit-13 {a gain that does not fall with frequency is refused} -body {
    track::fit [track::read_table [fit_file flat_line.txt "0.8e9 0.9 1.6\n0.9e9 0.9 1.6\n1e9 0.9 1.6\n"]]
} -returnCodes error -match glob -result {1/gain^2 does not rise with frequency*}

test track-fit-14 {the command prints the figures and fails with status 2 on a bad table} -body {
    set good [fit_file good.txt [single_pole 1.1]]
    set bad [fit_file bad_command.txt "0.8e9 x 1.6\n"]
    set printed [exec tclsh [file join $::root bench track_fit.tcl] -table $good]
    set status [catch {exec tclsh [file join $::root bench track_fit.tcl] -table $bad} message options]
    list [lrange [split $printed \n] end-1 end] $status [lindex [dict get $options -errorcode] 2]
} -result {{{gain0 = 1.00000} {bw_ghz = 1.1000}} 1 2}

cleanupTests
