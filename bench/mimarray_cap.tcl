#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. gen pantile.tcl]
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval mimcap {
    # kit tt model of cap_mim_m3_1 in the continuous models: 2.0 fF/um2 over the drawn
    # plate grown by 0.15 um in width and in length (sw_cap_mim_ca, sw_cap_mim_dw)
    variable area_ff 2.0
    variable grow_um 0.15
    variable model sky130_fd_pr__cap_mim_m3_1
    variable frequency 1e6
    variable usage "usage: tclsh bench/mimarray_cap.tcl {-params FILE | -w UM -l UM -units {NET COUNT ...}} ?-ground VSS? ?-tolerance 0.10? ?-lib PATH? ?-work build/mimcap? EXTRACTED.spice"
}

# one unit as area, perimeter and corner terms, in fF
proc mimcap::unit_terms {w l} {
    variable area_ff
    variable grow_um
    return [dict create \
        area [expr {$area_ff * $w * $l}] \
        perimeter [expr {$area_ff * $grow_um / 2.0 * 2.0 * ($w + $l)}] \
        corner [expr {$area_ff * $grow_um * $grow_um}]]
}

proc mimcap::unit_ff {w l} {
    set total 0.0
    foreach value [dict values [unit_terms $w $l]] {
        set total [expr {$total + $value}]
    }
    return $total
}

# subcircuit name, ports, MIM units by top-plate net and wiring capacitance by net (fF)
proc mimcap::parse {path} {
    variable model
    set circuit [spice::subcircuit $path]
    set units [dict create]
    set wiring [dict create]
    foreach element [dict get $circuit elements] {
        dict with element {}
        switch -glob -- $head {
            x* {
                set subcircuit [lindex $positional end]
                if {![string equal -nocase $subcircuit $model]} {
                    error "$where: unexpected subcircuit $subcircuit"
                }
                if {[llength $positional] != 3} {
                    error "$where: $model needs two nodes in '$line'"
                }
                foreach key {w l} {
                    if {![dict exists $values $key]} {
                        error "$where: $model has no $key in '$line'"
                    }
                }
                if {[catch {
                    set w [spice::number [dict get $values w]]
                    set l [spice::number [dict get $values l]]
                    set times [expr {[dict exists $values m] ? [spice::number [dict get $values m]] : 1}]
                } message]} {
                    error "$where: $message in '$line'"
                }
                lassign $positional top bottom
                dict lappend units $top [list $w $l $times $bottom]
            }
            c* {
                if {[llength $words] != 4} {
                    error "$where: cannot read '$line'"
                }
                lassign $words element first second value
                if {[catch {spice::number $value} farad]} {
                    error "$where: $farad in '$line'"
                }
                foreach net [list $first $second] {
                    dict set wiring $net [expr {([dict exists $wiring $net] ? [dict get $wiring $net] : 0.0) + $farad * 1e15}]
                }
            }
            r* {
                if {[llength $words] != 4 || [catch {spice::number [lindex $words 3]}]} {
                    error "$where: cannot read '$line'"
                }
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }
    return [dict create name [dict get $circuit name] ports [dict get $circuit ports] units $units wiring $wiring]
}

# every net driven in turn with the other ports at ground, all in one deck
proc mimcap::deck {netlist extracted nets lib} {
    variable frequency
    set name [dict get $netlist name]
    set ports [dict get $netlist ports]
    set lines [list "* mimarray capacitance" \
        ".lib \"$lib\" tt" \
        ".include \"[file normalize $extracted]\""]
    set index 0
    foreach net $nets {
        incr index
        set nodes {}
        foreach port $ports {
            lappend nodes [expr {$port eq $net ? "drive$index" : "0"}]
        }
        lappend lines "Xcopy$index $nodes $name" "Vdrive$index drive$index 0 dc 0 ac 1"
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 $frequency $frequency"
    set index 0
    foreach net $nets {
        incr index
        lappend lines "let cap$index = imag(-i(vdrive$index)) / (2 * pi * $frequency)" \
            "echo \"mimcap $net \$&cap$index\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# measured capacitance by net, in fF
proc mimcap::simulate {deck work nets} {
    lassign [spice::run $deck $work mimarray_cap] text log
    set measured [dict create]
    foreach net $nets {
        if {![regexp -line "^mimcap $net (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "ngspice printed no capacitance for $net, see $log"
        }
        dict set measured $net [expr {$value * 1e15}]
    }
    return $measured
}

# one row a net: net hand wiring measured error (a fraction of hand) verdict; worst error first
proc mimcap::judge {hand wiring measured tolerance} {
    set rows {}
    dict for {net expected} $hand {
        set device [expr {[dict get $measured $net] - [dict get $wiring $net]}]
        set error [expr {($device - $expected) / $expected}]
        set verdict [expr {abs($error) <= $tolerance ? "pass" : "miss"}]
        lappend rows [list $net $expected [dict get $wiring $net] [dict get $measured $net] $error $verdict]
    }
    return [lsort -decreasing -command mimcap::by_error $rows]
}

proc mimcap::by_error {one other} {
    set a [expr {abs([lindex $one 4])}]
    set b [expr {abs([lindex $other 4])}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# unit size and the unit count of each net, from the parameter file that the layout draws
proc mimcap::from_params {path} {
    set params [pantile::gen::mimarray_params [pantile::gen::read_params mimarray $path]]
    set units [dict create]
    foreach row [dict get $params map] {
        foreach net $row {
            dict incr units $net
        }
    }
    return [dict create -w [dict get $params w] -l [dict get $params l] -units $units \
        -ground [dict get $params ground]]
}

proc mimcap::options {arguments} {
    variable usage
    set defaults [dict create -params "" -w "" -l "" -units "" -ground VSS -tolerance 0.10 -lib "" -work build/mimcap]
    lassign [spice::bench_options $defaults $arguments $usage] options given
    if {[dict get $options -params] ne ""} {
        foreach key {-w -l -units -ground} {
            if {$key in $given} {
                error "-params gives the unit size, the units and the ground net, so $key must not be given with it"
            }
        }
        set options [dict merge $options [from_params [dict get $options -params]]]
    }
    foreach key {-w -l -tolerance} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$key = '$value' must be a number above zero"
        }
    }
    set units [dict get $options -units]
    if {[catch {dict size $units} size] || $size == 0} {
        error "-units = '$units' must name each net with its unit count"
    }
    dict for {net count} $units {
        if {![string is entier -strict $count] || $count < 1} {
            error "-units: $net = '$count' is not a unit count"
        }
    }
    if {[dict get $options -lib] eq ""} {
        error "PDK_ROOT is not set and no -lib was given"
    }
    return $options
}

proc mimcap::main {arguments} {
    if {[catch {
        set options [options $arguments]
        set extracted [dict get $options netlist]
        set netlist [parse $extracted]
        set nets [dict keys [dict get $options -units]]
        foreach net [list {*}$nets [dict get $options -ground]] {
            if {$net ni [dict get $netlist ports]} {
                error "$net is not a port of $extracted ([join [dict get $netlist ports] {, }])"
            }
        }
        if {![file readable [dict get $options -lib]]} {
            error "cannot read the models [dict get $options -lib]"
        }

        set unit [unit_ff [dict get $options -w] [dict get $options -l]]
        set hand [dict create]
        set wiring [dict create]
        foreach net $nets {
            dict set hand $net [expr {[dict get $options -units $net] * $unit}]
            dict set wiring $net [expr {[dict exists $netlist wiring $net] ? [dict get $netlist wiring $net] : 0.0}]
        }
        set deck [deck $netlist $extracted $nets [dict get $options -lib]]
        set measured [simulate $deck [dict get $options -work] $nets]
        set rows [judge $hand $wiring $measured [dict get $options -tolerance]]
    } message]} {
        puts stderr "mimarray_cap: $message"
        return 2
    }

    set terms [unit_terms [dict get $options -w] [dict get $options -l]]
    puts [format "unit %s x %s um: %.3f fF (area %.3f, perimeter %.3f, corner %.3f)" \
        [dict get $options -w] [dict get $options -l] $unit \
        [dict get $terms area] [dict get $terms perimeter] [dict get $terms corner]]
    puts [format "%-10s %6s %10s %10s %10s %10s %8s  %s" net units extracted hand_fF wiring_fF measured_fF error verdict]
    set status 0
    foreach row $rows {
        lassign $row net expected wire value error verdict
        set found 0
        if {[dict exists $netlist units $net]} {
            foreach device [dict get $netlist units $net] {
                set found [expr {$found + [lindex $device 2]}]
            }
        }
        puts [format "%-10s %6d %10s %10.3f %10.3f %10.3f %+7.2f%%  %s" \
            $net [dict get $options -units $net] [format %g $found] $expected $wire $value [expr {100 * $error}] $verdict]
        if {$verdict ne "pass"} {
            set status 1
        }
    }
    lassign [lindex $rows 0] net expected wire value error
    puts [format "worst %s: measured less wiring is %+.2f%% off the hand value, tolerance %g%%: %s" \
        $net [expr {100 * $error}] [expr {100 * [dict get $options -tolerance]}] [expr {$status ? "MISS" : "PASS"}]]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [mimcap::main $argv]
}
