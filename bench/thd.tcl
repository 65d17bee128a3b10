# harmonic distortion of the held samples that the thd deck writes, a post script

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval thd {
    variable samples thd_samples.txt
    variable harmonics {2 3 4 5 6 7 8 9}
    variable usage "usage: tclsh bench/thd.tcl ?-samples FILE? (default \$SIGNOFF_DIR/thd_samples.txt)"
}

# header and values of a sample file: points, fs, fin and the list of samples
proc thd::read_record {path} {
    set lines [split [string trimright [spice::text_of $path]] \n]

    set header [lindex $lines 0]
    if {![regexp {^#\s*points\s+(\S+)\s+fs\s+(\S+)\s+fin\s+(\S+)\s*$} $header -> points fs fin]} {
        error "$path:1: expected '# points N fs FS fin FIN', not '$header'"
    }
    if {![string is double -strict $points] || $points != round($points) || $points < 4} {
        error "$path:1: points '$points' is not a whole number of at least 4"
    }
    set points [expr {int(round($points))}]
    foreach name {fs fin} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path:1: $name '$value' is not a positive number"
        }
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$path:$number: expected an index and a value, not '$line'"
        }
        lassign $words index value
        if {![string is double -strict $index] || $index != $number - 2} {
            error "$path:$number: index '$index' should be [expr {$number - 2}]"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
            error "$path:$number: '$value' is not a finite value"
        }
        lappend values [expr {double($value)}]
    }
    if {[llength $values] != $points} {
        error "$path: [llength $values] samples for a record of $points points"
    }
    return [dict create points $points fs [expr {double($fs)}] fin [expr {double($fin)}] values $values]
}

proc thd::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# fundamental bin, or an error when the record is not coherent
proc thd::fundamental_bin {record} {
    dict with record {}
    set exact [expr {$fin * $points / $fs}]
    set bin [expr {round($exact)}]
    # ngspice's echo writes fs and fin with six digits, so the bin is whole only to 1e-5
    if {abs($exact - $bin) > 1e-5 * $bin || $bin <= 0 || 2 * $bin >= $points || [gcd $bin $points] != 1} {
        error [format "the record is not coherent: fin puts the tone at bin %.6g of %d, which must be a whole number\
            below %d that shares no factor with %d" $exact $points [expr {$points / 2}] $points]
    }
    return $bin
}

# the bin that harmonic k falls in after folding into the first Nyquist zone
proc thd::folded_bin {harmonic bin points} {
    set folded [expr {($harmonic * $bin) % $points}]
    if {2 * $folded > $points} {
        set folded [expr {$points - $folded}]
    }
    return $folded
}

# power of one DFT bin, as |X[b]| squared
proc thd::bin_power {values bin} {
    set points [llength $values]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set angle [expr {2.0 * acos(-1) * (($index * $bin) % $points) / $points}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [expr {$real * $real + $imaginary * $imaginary}]
}

# THD in dBc with the folded bin and level of each harmonic
proc thd::analyse {record} {
    variable harmonics
    set values [dict get $record values]
    set points [dict get $record points]
    set bin [fundamental_bin $record]
    set fundamental [bin_power $values $bin]
    if {$fundamental <= 0} {
        error "the fundamental at bin $bin is zero"
    }

    set levels {}
    set bins {}
    set total 0.0
    foreach harmonic $harmonics {
        set folded [folded_bin $harmonic $bin $points]
        if {$folded == $bin} {
            error "harmonic $harmonic folds onto the fundamental at bin $bin"
        }
        if {$folded == 0} {
            error "harmonic $harmonic folds onto DC"
        }
        set power [bin_power $values $folded]
        lappend levels $harmonic $folded [expr {$power > 0 ? 10 * log10($power / $fundamental) : "-inf"}]
        # a bin that two harmonics share holds their sum once
        if {$folded ni $bins} {
            lappend bins $folded
            set total [expr {$total + $power}]
        }
    }
    if {$total <= 0} {
        error "no power in any harmonic bin, so THD is not defined"
    }
    return [dict create bin $bin amplitude [expr {2.0 * sqrt($fundamental) / $points}] \
        thd_dbc [expr {10 * log10($total / $fundamental)}] levels $levels]
}

proc thd::main {arguments} {
    variable samples
    variable usage
    set path ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $samples]
    }
    foreach {option value} $arguments {
        if {$option ne "-samples" || $value eq ""} {
            puts stderr $usage
            return 2
        }
        set path $value
    }
    if {$path eq "" || [llength $arguments] % 2} {
        puts stderr $usage
        return 2
    }
    if {[catch {analyse [read_record $path]} result]} {
        puts stderr "thd: $result"
        return 2
    }

    puts [format "fundamental at bin %d, %.4f mV" [dict get $result bin] [expr {[dict get $result amplitude] * 1e3}]]
    foreach {harmonic folded level} [dict get $result levels] {
        if {$level ne "-inf"} {
            set level [format %.2f $level]
        }
        puts "harmonic $harmonic at bin $folded: $level dBc"
    }
    puts [format "thd_dbc = %.3f" [dict get $result thd_dbc]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [thd::main $argv]
}
