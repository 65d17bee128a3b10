#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval track {
    variable table track_gains.txt
    variable usage "usage: tclsh bench/track_fit.tcl ?-table FILE? (default \$SIGNOFF_DIR/track_gains.txt)"
}

# rows of the gain table as {frequency gain boost}, one tone a line
proc track::read_table {path} {
    set text [spice::text_of $path]

    set rows {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$path:$number: expected frequency, gain and boost, found '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || $word != $word || [string match -nocase *inf* $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        lassign $words frequency gain boost
        if {$frequency <= 0} {
            error "$path:$number: frequency $frequency is not positive"
        }
        if {$gain <= 0} {
            error "$path:$number: gain $gain is not positive"
        }
        if {[dict exists $seen $frequency]} {
            error "$path:$number: frequency $frequency appears twice"
        }
        dict set seen $frequency 1
        lappend rows [list [expr {double($frequency)}] [expr {double($gain)}] [expr {double($boost)}]]
    }
    if {[llength $rows] < 3} {
        error "$path: [llength $rows] tones, at least 3 are needed for the fit"
    }
    return $rows
}

# least-squares line of 1/gain^2 against frequency^2 (GHz): intercept, slope,
# low-frequency gain and the frequency at which 1/gain^2 doubles the intercept
proc track::fit {rows} {
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach row $rows {
        lassign $row frequency gain
        set x [expr {($frequency / 1e9) ** 2}]
        set y [expr {1.0 / ($gain * $gain)}]
        incr count
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the tones do not span a range of frequencies"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    if {$intercept <= 0} {
        error [format "intercept %.4g of 1/gain^2 is not positive" $intercept]
    }
    if {$slope <= 0} {
        error [format "1/gain^2 does not rise with frequency (slope %.4g per GHz^2)" $slope]
    }
    return [dict create intercept $intercept slope $slope \
        gain0 [expr {1.0 / sqrt($intercept)}] \
        bw_ghz [expr {sqrt($intercept / $slope)}]]
}

proc track::main {arguments} {
    variable table
    variable usage
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $table]
    } else {
        set path ""
    }
    foreach {option value} $arguments {
        if {$option ne "-table" || $value eq ""} {
            puts stderr $usage
            return 2
        }
        set path $value
    }
    if {$path eq ""} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        set rows [read_table $path]
        set line [fit $rows]
    } message]} {
        puts stderr "track_fit: $message"
        return 2
    }

    foreach row [lsort -real -index 0 $rows] {
        lassign $row frequency gain boost
        puts [format "tone %.3f GHz: gain %.5f, boost %.4f V" [expr {$frequency / 1e9}] $gain $boost]
    }
    puts [format "gain0 = %.5f" [dict get $line gain0]]
    puts [format "bw_ghz = %.4f" [dict get $line bw_ghz]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [track::main $argv]
}
