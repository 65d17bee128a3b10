#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. gen pantile.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval resbench {
    # the tt corner of the specification, at its temperature in C
    variable corner tt
    variable temperature 27
    variable card sky130_fd_pr__res_high_po
    variable bulk B
    variable usage "usage: tclsh bench/resstring_res.tcl {-params FILE | -width UM -length UM -segments N} ?-current 10e-6? ?-tolerance 0.10? ?-lib PATH? ?-work build/resistance? EXTRACTED.spice"
}

# statistical functions give their nominal value, as with the Monte Carlo switches off
namespace eval resbench::tcl::mathfunc {
    proc nominal {args} {
        return [lindex $args 0]
    }
}

# name and value pairs of 'a = 1 b = {c+2}'; a value runs to the next name
# that stands outside braces, quotes and parentheses
proc resbench::assignments {text} {
    set depth 0
    set quoted 0
    set starts {}
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "'"} {
            set quoted [expr {!$quoted}]
        } elseif {$char in {\{ (}} {
            incr depth
        } elseif {$char in {\} )}} {
            incr depth -1
        } elseif {$depth == 0 && !$quoted
                && [regexp {^[A-Za-z_]\w*\s*=(?!=)} [string range $text $index end] match]
                && ($index == 0 || [regexp {\s} [string index $text $index-1]])} {
            lappend starts $index [string length $match]
            incr index [expr {[string length $match] - 1}]
        }
    }
    set pairs {}
    set count [expr {[llength $starts] / 2}]
    for {set item 0} {$item < $count} {incr item} {
        lassign [lrange $starts [expr {2 * $item}] [expr {2 * $item + 1}]] start size
        set end [expr {$item + 1 < $count ? [lindex $starts [expr {2 * $item + 2}]] - 1 : "end"}]
        regexp {^[A-Za-z_]\w*} [string range $text $start end] name
        set value [string trim [string range $text [expr {$start + $size}] $end]]
        if {$value eq ""} {
            error "$name has no value in '[string trim $text]'"
        }
        lappend pairs [string tolower $name] $value
    }
    return $pairs
}

# words before the first assignment, and the assignments
proc resbench::split_card {line} {
    set pairs [assignments $line]
    set positional $line
    if {[llength $pairs] > 0} {
        regexp -indices {\s[A-Za-z_]\w*\s*=(?!=)} $line span
        set positional [string range $line 0 [lindex $span 0]]
    }
    return [list [regexp -all -inline {\S+} $positional] $pairs]
}

# global parameters, models and subcircuits of one section of a model
# library, with every file it includes; names in lower case
proc resbench::library {path section} {
    set library [dict create params {} models {} subckts {}]
    load $path $section library
    return $library
}

proc resbench::load {path section variable} {
    upvar 1 $variable library
    set inside [expr {$section eq ""}]
    set found $inside
    set subckt ""
    foreach card [spice::cards $path] {
        lassign $card number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$head eq ".lib" && [llength $words] == 2 && [string equal -nocase [lindex $words 1] $section]} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -- $head {
            .endl {
                if {$section eq ""} {
                    error "$where: .endl outside a section"
                }
                set inside 0
                break
            }
            .include - .inc {
                set name [string trim [lindex $words 1] {"'}]
                load [file join [file dirname $path] $name] "" library
            }
            .lib {
                if {[llength $words] != 3} {
                    error "$where: a section inside a section"
                }
                load [file join [file dirname $path] [string trim [lindex $words 1] {"'}]] [lindex $words 2] library
            }
            .subckt {
                if {$subckt ne ""} {
                    error "$where: .subckt inside $subckt"
                }
                lassign [split_card $line] positional pairs
                set subckt [string tolower [lindex $positional 1]]
                if {[dict exists $library subckts $subckt]} {
                    error "$where: a second definition of $subckt"
                }
                dict set library subckts $subckt [dict create \
                    ports [string tolower [lrange $positional 2 end]] \
                    defaults $pairs params {} models {} elements {}]
            }
            .ends {
                set subckt ""
            }
            .param {
                set pairs [assignments [string range $line 6 end]]
                if {$pairs eq ""} {
                    error "$where: cannot read '$line'"
                }
                foreach {name value} $pairs {
                    if {$subckt eq ""} {
                        dict set library params $name $value
                    } else {
                        dict set library subckts $subckt params $name $value
                    }
                }
            }
            .model {
                set name [string tolower [lindex $words 1]]
                set model [list $where $line]
                if {$subckt eq ""} {
                    dict set library models $name $model
                } else {
                    dict set library subckts $subckt models $name $model
                }
            }
            default {
                if {$subckt ne ""} {
                    dict set library subckts $subckt elements \
                        [linsert [dict get $library subckts $subckt elements] end [list $where $line]]
                }
            }
        }
    }
    if {!$found} {
        error "$path has no section $section"
    }
    if {$inside && $section ne ""} {
        error "section $section of $path has no .endl"
    }
}

# a SPICE expression as a number; a name resolves in the first scope that
# holds it, and its own expression sees that scope and the ones after it
proc resbench::evaluate {text scopes {trail {}}} {
    set functions {abs exp floor ceil int log max min pow sqrt}
    set expression ""
    set rest [string map {\{ " " \} " " ' " "} $text]
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?[A-Za-z]*} $rest token]} {
            if {[catch {spice::number $token} value]} {
                error "cannot read '[string trim $text]': $value"
            }
            append expression " ($value)"
        } elseif {[regexp {^[A-Za-z_]\w*} $rest token]} {
            set name [string tolower $token]
            set after [string trimleft [string range $rest [string length $token] end]]
            if {[string index $after 0] eq "("} {
                if {$name in {gauss agauss unif aunif}} {
                    append expression " nominal"
                } elseif {$name in $functions} {
                    append expression " $name"
                } else {
                    error "cannot read '[string trim $text]': unknown function $token"
                }
            } else {
                append expression " ([value $name $scopes $trail])"
            }
        } elseif {[regexp {^(?:<=|>=|==|!=|&&|\|\||[-+*/(),?:<>!])} $rest token]} {
            append expression " $token"
        } else {
            error "cannot read '[string trim $text]'"
        }
        set rest [string range $rest [string length $token] end]
    }
    if {[catch {expr $expression} result] || ![string is double -strict $result] || $result != $result} {
        error "cannot evaluate '[string trim $text]'"
    }
    return [expr {double($result)}]
}

proc resbench::value {name scopes trail} {
    if {$name in $trail} {
        error "parameter $name depends on itself"
    }
    for {set index 0} {$index < [llength $scopes]} {incr index} {
        set scope [lindex $scopes $index]
        if {[dict exists $scope $name]} {
            return [evaluate [dict get $scope $name] [lrange $scopes $index end] [linsert $trail end $name]]
        }
    }
    error "no parameter $name"
}

# res_high_po of the given width and length (um) from the kit's own card: the
# r elements of the subcircuit in series from its first port to its second,
# each rsh * l / w at the bench temperature. At tt this reads the body sheet
# sw_sky130_fd_pr__res_high_po_rs, the width offset rbody_dw with sw_polycd
# and the narrow-width term of weff, the length offset of leff, the head
# rhead_ps * sw_poly_head_res over weff + 0.1558, and tc1, tc2 and tnom of
# the body. Capacitors and subcircuit calls are passed over, because the
# card's only calls are the parasitic capacitors to the body.
proc resbench::hand {library width length} {
    variable card
    variable temperature
    if {![dict exists $library subckts $card]} {
        error "the models hold no $card"
    }
    set subckt [dict get $library subckts $card]
    set instance [dict merge [dict get $subckt defaults] [dict create w $width l $length] [dict get $subckt params]]
    set scopes [list $instance [dict get $library params]]
    set models [dict merge [dict get $library models] [dict get $subckt models]]

    set elements {}
    foreach element [dict get $subckt elements] {
        lassign $element where line
        regexp {^\S+} $line name
        set name [string tolower $name]
        switch -glob -- $name {
            r* {}
            c* - x* {
                continue
            }
            default {
                error "$where: $name is neither a resistor nor a capacitor"
            }
        }
        lassign [split_card $line] positional sizes
        if {[llength $positional] != 4} {
            error "$where: cannot read '$line'"
        }
        set nodes [string tolower [lrange $positional 1 2]]
        set model [string tolower [lindex $positional 3]]
        foreach key [dict keys $sizes] {
            if {$key ni {w l}} {
                error "$where: $name has $key, which the hand value does not take"
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "$where: $name has no $key"
            }
            set $key [evaluate [dict get $sizes $key] $scopes]
        }

        if {![dict exists $models $model]} {
            error "$where: $name names no model of the card ($model)"
        }
        lassign [dict get $models $model] where line
        lassign [split_card $line] positional pairs
        if {[string tolower [lindex $positional 2]] ne "r"} {
            error "$where: model $model is no resistor"
        }
        set terms [dict create rsh "" tc1 0 tc2 0 tnom 27]
        dict for {key text} $pairs {
            if {![dict exists $terms $key]} {
                error "$where: model $model has $key, which the hand value does not take"
            }
            dict set terms $key [evaluate $text $scopes]
        }
        if {[dict get $terms rsh] eq ""} {
            error "$where: model $model has no sheet resistance"
        }
        set delta [expr {$temperature - [dict get $terms tnom]}]
        set factor [expr {1 + [dict get $terms tc1] * $delta + [dict get $terms tc2] * $delta * $delta}]
        set ohm [expr {[dict get $terms rsh] * $l / $w * $factor}]
        lappend elements [dict create name $name nodes $nodes \
            rsh [dict get $terms rsh] l $l w $w factor $factor ohm $ohm]
    }

    # walk the elements from one port to the other
    lassign [dict get $subckt ports] first last
    set node $first
    set chain {}
    set left $elements
    while {$node ne $last} {
        set next {}
        for {set index 0} {$index < [llength $left]} {incr index} {
            if {$node in [dict get [lindex $left $index] nodes]} {
                lappend next $index
            }
        }
        if {[llength $next] != 1} {
            error "$card: the resistors do not run in series from $first to $last"
        }
        set element [lindex $left $next]
        set left [lreplace $left $next $next]
        lappend chain $element
        lassign [dict get $element nodes] one other
        set node [expr {$one eq $node ? $other : $one}]
    }
    if {$left ne ""} {
        error "$card: the resistors do not run in series from $first to $last"
    }
    set total 0.0
    foreach element $chain {
        set total [expr {$total + [dict get $element ohm]}]
    }
    return [dict create ohm $total elements $chain]
}

# subcircuit name, ports and the res_high_po devices of the extracted netlist
proc resbench::netlist {path} {
    set circuit [spice::subcircuit $path]
    set resistors {}
    foreach element [dict get $circuit elements] {
        dict with element {}
        switch -glob -- $head {
            x* {
                set model [lindex $positional end]
                if {![string match -nocase sky130_fd_pr__res_high_po_* $model]} {
                    error "$where: unexpected subcircuit $model"
                }
                if {[llength $positional] != 4} {
                    error "$where: $model needs three nodes in '$line'"
                }
                if {![dict exists $values l]} {
                    error "$where: $model has no l in '$line'"
                }
                if {[catch {spice::number [dict get $values l]} length]} {
                    error "$where: $length in '$line'"
                }
                lassign $positional first second body
                lappend resistors [dict create nodes [list $first $second] body $body model $model l $length]
            }
            c* - r* {
                if {[llength $words] != 4 || [catch {spice::number [lindex $words 3]}]} {
                    error "$where: cannot read '$line'"
                }
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }
    return [dict create name [dict get $circuit name] ports [dict get $circuit ports] resistors $resistors]
}

# T0 held at ground and the current driven into the last tap, all in one run
proc resbench::deck {netlist extracted segments current lib} {
    variable corner
    variable temperature
    variable bulk
    set nodes {}
    foreach port [dict get $netlist ports] {
        lappend nodes [expr {$port eq $bulk ? "0" : $port}]
    }
    set lines [list "* resstring segment resistance" \
        ".lib \"$lib\" $corner" \
        ".include \"[file normalize $extracted]\"" \
        ".temp $temperature" \
        "Xstring $nodes [dict get $netlist name]" \
        "Vlow T0 0 0" \
        "Idrive 0 T$segments dc $current" \
        ".control" "set num_threads=1" "op"]
    for {set segment 1} {$segment <= $segments} {incr segment} {
        set low T[expr {$segment - 1}]
        lappend lines "let r$segment = (v(T$segment) - v($low)) / $current" \
            "echo \"resistance $low T$segment \$&r$segment\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# measured resistance of each segment from the ngspice log, as {taps ohm}
proc resbench::measurements {text segments log} {
    set measured {}
    for {set segment 1} {$segment <= $segments} {incr segment} {
        set taps T[expr {$segment - 1}]-T$segment
        set low T[expr {$segment - 1}]
        if {![regexp -line "^resistance $low T$segment (\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value] || $value != $value} {
            error "ngspice printed no resistance for $taps, see $log"
        }
        lappend measured [list $taps [expr {double($value)}]]
    }
    return $measured
}

proc resbench::simulate {deck work segments} {
    lassign [spice::run $deck $work resstring_res] text log
    return [measurements $text $segments $log]
}

# one row a segment: taps hand measured error (a fraction of hand) verdict, in string order
proc resbench::judge {hand measured tolerance} {
    set rows {}
    foreach pair $measured {
        lassign $pair taps value
        set error [expr {($value - $hand) / $hand}]
        set verdict [expr {abs($error) <= $tolerance ? "pass" : "miss"}]
        lappend rows [list $taps $hand $value $error $verdict]
    }
    return $rows
}

# the row furthest from the hand value; the first of equals
proc resbench::worst {rows} {
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([lindex $row 3]) > abs([lindex $worst 3])} {
            set worst $row
        }
    }
    return $worst
}

# width, length and segment count from the parameter file that the layout draws
proc resbench::from_params {path} {
    set params [pantile::gen::resstring_params [pantile::gen::read_params resstring $path]]
    return [dict create -width [dict get $params width] -length [dict get $params length] \
        -segments [dict get $params segments]]
}

proc resbench::options {arguments} {
    variable usage
    set defaults [dict create -params "" -width "" -length "" -segments "" -current 10e-6 \
        -tolerance 0.10 -lib "" -work build/resistance]
    lassign [spice::bench_options $defaults $arguments $usage] options given
    if {[dict get $options -params] ne ""} {
        foreach key {-width -length -segments} {
            if {$key in $given} {
                error "-params gives the width, the length and the segments, so $key must not be given with it"
            }
        }
        set options [dict merge $options [from_params [dict get $options -params]]]
    }
    foreach key {-width -length -current -tolerance} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || !($value > 0)} {
            error "$key = '$value' must be a number above zero"
        }
    }
    # half or twice the hand value must always miss
    if {[dict get $options -tolerance] >= 0.5} {
        error "-tolerance = [dict get $options -tolerance] must be below 0.5, so that a factor of 2 never passes"
    }
    set segments [dict get $options -segments]
    if {![string is entier -strict $segments] || $segments < 1} {
        error "-segments = '$segments' must be a whole number above zero"
    }
    if {[dict get $options -lib] eq ""} {
        error "PDK_ROOT is not set and no -lib was given"
    }
    return $options
}

# the netlist, with a port for every tap that the segment count implies and for the body
proc resbench::checked_netlist {extracted segments} {
    variable bulk
    set netlist [netlist $extracted]
    set ports [dict get $netlist ports]
    set taps {}
    for {set node 0} {$node <= $segments} {incr node} {
        lappend taps T$node
    }
    foreach port [list {*}$taps $bulk] {
        if {$port ni $ports} {
            error "$port is not a port of $extracted ([join $ports {, }])"
        }
    }
    foreach port $ports {
        if {$port ni [list {*}$taps $bulk]} {
            error "$extracted has a port $port beyond the taps T0 to T$segments and $bulk"
        }
    }
    return $netlist
}

proc resbench::main {arguments} {
    variable corner
    variable temperature
    variable card
    if {[catch {
        set options [options $arguments]
        set extracted [dict get $options netlist]
        set segments [dict get $options -segments]
        set netlist [checked_netlist $extracted $segments]
        set lib [dict get $options -lib]
        if {![file readable $lib]} {
            error "cannot read the models $lib"
        }
        set hand [hand [library $lib $corner] [dict get $options -width] [dict get $options -length]]
        set deck [deck $netlist $extracted $segments [dict get $options -current] $lib]
        set measured [simulate $deck [dict get $options -work] $segments]
        set rows [judge [dict get $hand ohm] $measured [dict get $options -tolerance]]
    } message]} {
        puts stderr "resstring_res: $message"
        return 2
    }

    puts [format "%s at w %s um, l %s um, %s, %s C, %g uA from T%d to T0" $card \
        [dict get $options -width] [dict get $options -length] $corner $temperature \
        [expr {[dict get $options -current] * 1e6}] [dict get $options -segments]]
    puts [format "%-8s %10s %8s %8s %12s %10s" element rsh_ohm_sq l_um w_um temperature ohm]
    foreach element [dict get $hand elements] {
        dict with element {}
        puts [format "%-8s %10.3f %8.4f %8.4f %12.6f %10.2f" $name $rsh $l $w $factor $ohm]
    }
    puts [format "%-8s %10s %8s %8s %12s %10.2f" total "" "" "" "" [dict get $hand ohm]]
    puts ""
    puts [format "%-8s %7s %10s %12s %8s  %s" taps devices hand_ohm measured_ohm error verdict]
    set status 0
    foreach row $rows {
        lassign $row taps expected value error verdict
        lassign [split $taps -] low high
        set found 0
        foreach resistor [dict get $netlist resistors] {
            if {[lsort [dict get $resistor nodes]] eq [lsort [list $low $high]]} {
                incr found
            }
        }
        puts [format "%-8s %7d %10.2f %12.2f %+7.2f%%  %s" $taps $found $expected $value [expr {round(10000 * $error) / 100.0}] $verdict]
        if {$verdict ne "pass"} {
            set status 1
        }
    }
    lassign [worst $rows] taps expected value error
    puts [format "worst %s: %+.2f%% off the hand value, tolerance %g%%: %s" \
        $taps [expr {round(10000 * $error) / 100.0}] [expr {100 * [dict get $options -tolerance]}] [expr {$status ? "MISS" : "PASS"}]]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [resbench::main $argv]
}
