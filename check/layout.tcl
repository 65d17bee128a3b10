# usage: tclsh check/layout.tcl build/gds/CELL.gds ...
# each GDS is read with the CELL.features list beside it

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval layout_check {
    # sky130 GDS layers
    variable layers [dict create \
        nwell {64 20} diff {65 20} tap {65 44} poly {66 20} polyres {66 13} nsdm {93 44} psdm {94 20} \
        li {67 20} metal1 {68 20} metal2 {69 20} metal3 {70 20} metal4 {71 20} \
        metal5 {72 20} capm {89 44}]

    # cuts and the conductors that they join; via3 over capm reaches the top
    # plate, not metal3
    variable cuts [dict create \
        {67 44} {li metal1} {68 44} {metal1 metal2} {69 44} {metal2 metal3} \
        {70 44} {metal3 metal4} {71 44} {metal4 metal5}]

    # label texts count on the label and pin purposes of each conductor
    variable label_layers [dict create \
        67 li 68 metal1 69 metal2 70 metal3 71 metal4 72 metal5 89 capm]

    variable arity [dict create ring 7 dummy 6 shield 7]
}

proc layout_check::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

# touching counts for wires of one layer
proc layout_check::touches {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1
        && ($ax0 < $bx1 && $bx0 < $ax1 || $ay0 < $by1 && $by0 < $ay1)}
}

# the parts of a box that no rectangle covers
proc layout_check::uncovered {box rectangles} {
    set pieces [list $box]
    foreach cover $rectangles {
        lassign $cover cx0 cy0 cx1 cy1
        set next {}
        foreach piece $pieces {
            if {![overlaps $piece $cover]} {
                lappend next $piece
                continue
            }
            lassign $piece x0 y0 x1 y1
            if {$y0 < $cy0} {lappend next [list $x0 $y0 $x1 $cy0]}
            if {$y1 > $cy1} {lappend next [list $x0 $cy1 $x1 $y1]}
            set low [expr {max($y0, $cy0)}]
            set high [expr {min($y1, $cy1)}]
            if {$x0 < $cx0} {lappend next [list $x0 $low $cx0 $high]}
            if {$x1 > $cx1} {lappend next [list $cx1 $low $x1 $high]}
        }
        set pieces $next
        if {![llength $pieces]} {
            break
        }
    }
    return $pieces
}

proc layout_check::on_layer {shapes name} {
    variable layers
    on_layer_pair $shapes [dict get $layers $name]
}

proc layout_check::um {value unit} {
    format %.3f [expr {$value * $unit}]
}

proc layout_check::place {box unit} {
    lassign $box x0 y0 x1 y1
    format "(%s, %s)-(%s, %s)" [um $x0 $unit] [um $y0 $unit] [um $x1 $unit] [um $y1 $unit]
}

# a feature list: one Tcl list a line, coordinates in um
proc layout_check::features {path unit} {
    variable arity
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no readable feature list"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set features {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path:$number: cannot read '$line'"
        }
        set kind [lindex $line 0]
        if {![dict exists $arity $kind] || $count != [dict get $arity $kind]} {
            error "$path:$number: not a ring, dummy or shield feature: '$line'"
        }
        set numbers [lrange $line end-[expr {$kind eq "ring" ? 4 : 3}] end]
        foreach value $numbers {
            if {![string is double -strict $value] || $value != $value} {
                error "$path:$number: '$value' is not a coordinate in um"
            }
        }
        set box [lmap value [lrange $numbers 0 3] {expr {round($value / $unit)}}]
        lassign $box x0 y0 x1 y1
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "$path:$number: the box of '$line' is empty"
        }
        switch -- $kind {
            ring {
                set type [lindex $line 1]
                set width [expr {round([lindex $line 6] / $unit)}]
                if {$type ni {p n} || $width <= 0 || 2 * $width >= min($x1 - $x0, $y1 - $y0)} {
                    error "$path:$number: not a ring of type p or n that fits its box: '$line'"
                }
                lappend features [dict create kind ring type $type box $box width $width]
            }
            dummy {
                set of [lindex $line 1]
                if {$of ni {centroid switch resistor}} {
                    error "$path:$number: a dummy of '$of', not of a centroid pair, a switch or a resistor string"
                }
                lappend features [dict create kind dummy of $of box $box]
            }
            shield {
                set layer [lindex $line 1]
                if {$layer ni {metal1 metal2}} {
                    error "$path:$number: shield layer '$layer' is not metal1 or metal2"
                }
                lappend features [dict create kind shield layer $layer net [lindex $line 2] box $box]
            }
        }
    }
    return $features
}

# connected pieces of metal, joined by cuts; returns the conductors as
# {layer box}, the component of each by index, and the labels that each
# component carries
proc layout_check::nets {shapes labels} {
    variable parent
    set conductors {}
    foreach name {li metal1 metal2 metal3 metal4 metal5 capm} {
        foreach box [on_layer $shapes $name] {
            lappend conductors [list $name $box]
        }
    }
    array unset parent
    for {set k 0} {$k < [llength $conductors]} {incr k} {
        set parent($k) $k
    }
    join_wires $conductors
    join_cuts $shapes $conductors

    set component [dict create]
    for {set k 0} {$k < [llength $conductors]} {incr k} {
        dict set component $k [find $k]
    }
    return [dict create conductors $conductors component $component \
        names [net_names $labels $conductors $component]]
}

# touching wires of one layer, by a sweep in x
proc layout_check::join_wires {conductors} {
    set count [llength $conductors]
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lappend order [list $k [lindex $conductors $k 1 0]]
    }
    set order [lsort -integer -index 1 $order]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $order $i 0]
        lassign [lindex $conductors $a] layer box
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $order $j 0]
            if {[lindex $conductors $b 1 0] > [lindex $box 2]} {
                break
            }
            if {[lindex $conductors $b 0] eq $layer && [touches $box [lindex $conductors $b 1]]} {
                union $a $b
            }
        }
    }
}

# each cut joins the layers above and below it
proc layout_check::join_cuts {shapes conductors} {
    variable cuts
    dict for {cut pair} $cuts {
        lassign $pair below above
        foreach box [on_layer_pair $shapes $cut] {
            set lower {}
            set upper {}
            set plate {}
            set k 0
            foreach conductor $conductors {
                lassign $conductor layer other
                if {[overlaps $box $other]} {
                    if {$layer eq $below} {lappend lower $k}
                    if {$layer eq $above} {lappend upper $k}
                    if {$layer eq "capm"} {lappend plate $k}
                }
                incr k
            }
            if {$cut eq {70 44} && [llength $plate]} {
                set lower $plate
            }
            set joined [concat $lower $upper]
            foreach k [lrange $joined 1 end] {
                union [lindex $joined 0] $k
            }
        }
    }
}

# label texts by component, from labels that sit on their own layer's metal
proc layout_check::net_names {labels conductors component} {
    variable label_layers
    set names [dict create]
    foreach label $labels {
        lassign $label layer purpose x y text
        if {![dict exists $label_layers $layer] || $purpose ni {5 16}} {
            continue
        }
        set wanted [dict get $label_layers $layer]
        set k 0
        foreach conductor $conductors {
            lassign $conductor name box
            lassign $box x0 y0 x1 y1
            if {$name eq $wanted && $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                dict lappend names [dict get $component $k] $text
            }
            incr k
        }
    }
    return $names
}

proc layout_check::on_layer_pair {shapes pair} {
    set found {}
    foreach shape $shapes {
        if {[lrange $shape 0 1] eq $pair} {
            lappend found [lrange $shape 2 end]
        }
    }
    return $found
}

proc layout_check::find {k} {
    variable parent
    while {$parent($k) != $k} {
        set parent($k) $parent($parent($k))
        set k $parent($k)
    }
    return $k
}

proc layout_check::union {a b} {
    variable parent
    set ra [find $a]
    set rb [find $b]
    if {$ra != $rb} {
        set parent($rb) $ra
    }
}

# the four sides of a ring
proc layout_check::ring_sides {box width} {
    lassign $box x0 y0 x1 y1
    list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]
}

proc layout_check::check_ring {cell feature shapes unit} {
    set findings {}
    set box [dict get $feature box]
    set type [dict get $feature type]
    set what "$cell: ring $type [place $box $unit]"
    set needs [list tap [expr {$type eq "p" ? "psdm" : "nsdm"}]]
    if {$type eq "n"} {
        lappend needs nwell
    }
    foreach layer $needs {
        set rectangles [on_layer $shapes $layer]
        foreach side [ring_sides $box [dict get $feature width]] {
            foreach piece [uncovered $side $rectangles] {
                lappend findings "$what: no $layer over [place $piece $unit], so the ring is open"
            }
        }
    }
    return $findings
}

proc layout_check::check_dummy {cell feature shapes unit} {
    set findings {}
    set box [dict get $feature box]
    lassign $box x0 y0 x1 y1
    set where "([um [expr {($x0 + $x1) / 2.0}] $unit], [um [expr {($y0 + $y1) / 2.0}] $unit])"
    switch -- [dict get $feature of] {
        centroid {set what "dummy finger of a centroid pair"; set needs {poly diff}}
        switch {set what "dummy finger of a switch"; set needs {poly diff}}
        resistor {set what "dummy resistor"; set needs {poly polyres}}
    }
    foreach layer $needs {
        set missing [uncovered $box [on_layer $shapes $layer]]
        if {[llength $missing]} {
            lappend findings "$cell: $what at $where: no $layer over [place [lindex $missing 0] $unit]"
        }
    }
    return $findings
}

proc layout_check::check_shield {cell feature shapes nets unit} {
    set box [dict get $feature box]
    set layer [dict get $feature layer]
    set what "$cell: MIM unit [place $box $unit]"
    set missing [uncovered $box [on_layer $shapes $layer]]
    if {[llength $missing]} {
        return [list "$what: no $layer shield over [place [lindex $missing 0] $unit]"]
    }
    set net [dict get $feature net]
    set found {}
    set index 0
    foreach conductor [dict get $nets conductors] {
        lassign $conductor name rectangle
        if {$name eq $layer && [overlaps $rectangle $box]} {
            set root [dict get $nets component $index]
            if {[dict exists $nets names $root]} {
                lappend found {*}[dict get $nets names $root]
            }
        }
        incr index
    }
    if {$net ni $found} {
        set seen [expr {[llength $found] ? "on [join [lsort -unique $found] {, }]" : "on no labelled net"}]
        return [list "$what: the $layer shield under it is $seen, not on $net"]
    }
    return {}
}

# every MIM plate must be one of the listed units
proc layout_check::check_units {cell features shapes unit} {
    set boxes {}
    foreach feature $features {
        if {[dict get $feature kind] eq "shield"} {
            lappend boxes [dict get $feature box]
        }
    }
    set findings {}
    foreach plate [on_layer $shapes capm] {
        lassign $plate x0 y0 x1 y1
        set listed 0
        foreach box $boxes {
            lassign $box bx0 by0 bx1 by1
            if {$x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1} {
                set listed 1
                break
            }
        }
        if {!$listed} {
            lappend findings "$cell: MIM plate [place $plate $unit] is not a listed unit, so its shield is not known"
        }
    }
    return $findings
}

# findings of one layout, and a summary
proc layout_check::check {path} {
    set cell [file rootname [file tail $path]]
    set library [gds::read $path]
    set unit [dict get $library unit]
    set flat [gds::flatten $library $cell $path]
    set shapes [dict get $flat shapes]
    if {![llength $shapes]} {
        error "$path: $cell holds no shapes"
    }
    set features [features "[file rootname $path].features" $unit]

    set findings [check_units $cell $features $shapes $unit]
    set counts [dict create ring 0 dummy 0 shield 0]
    set nets {}
    foreach feature $features {
        set kind [dict get $feature kind]
        dict incr counts $kind
        switch -- $kind {
            ring {lappend findings {*}[check_ring $cell $feature $shapes $unit]}
            dummy {lappend findings {*}[check_dummy $cell $feature $shapes $unit]}
            shield {
                if {$nets eq {}} {
                    set nets [nets $shapes [dict get $flat labels]]
                }
                lappend findings {*}[check_shield $cell $feature $shapes $nets $unit]
            }
        }
    }
    set summary [format "%s: %d rings, %d dummies, %d MIM units" $cell \
        [dict get $counts ring] [dict get $counts dummy] [dict get $counts shield]]
    return [list $findings $summary]
}

proc layout_check::main {paths} {
    if {![llength $paths]} {
        puts stderr "layout check: no layout given"
        return 2
    }
    set status 0
    set total 0
    foreach path $paths {
        if {[catch {check $path} result]} {
            puts "error: $result"
            set status 2
            continue
        }
        lassign $result findings summary
        foreach finding $findings {
            puts $finding
        }
        incr total [llength $findings]
        puts "$summary, [llength $findings] findings"
        if {[llength $findings] && $status == 0} {
            set status 1
        }
    }
    puts "layout check: $total findings in [llength $paths] layouts[expr {$status == 2 ? ", and layouts that could not be read" : ""}]"
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [layout_check::main $argv]
}
