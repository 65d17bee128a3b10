namespace eval pantile::gen {
    # the kit's res_high_po widths, each with its own model, in um
    variable resstring_widths {0.35 0.69 1.41 2.85 5.73}

    # the drawn body is 0.16 um shorter than the model's l and must be at
    # least as long as the narrowest body is wide
    variable resstring_limits [dict create \
        length    {0.51 50.0} \
        segments  {1 64} \
        spacing   {0.21 10.0} \
        tap_width {0.29 5.0}]

    # xhrpoly and its end contacts, and the metals over them, in um; an end
    # contact must run 2.16 um along the body (licon.1c and li.5), and the
    # model's l counts 0.08 um of each contact as body
    variable resstring_rules [dict create \
        contact_length 2.16 \
        length_delta 0.16 \
        mcon_side 0.08 \
        mcon_end 0.09 \
        metal1_margin 0.06 \
        via 0.26 \
        via_extend 0.03 \
        ring_space 0.48 \
        tap_pitch 0.5]
}

proc pantile::gen::resstring_defaults {} {
    return {
        width 0.35
        length 4.06
        segments 4
        spacing 0.48
        tap_width 0.29
    }
}

# a length in um between its limits, on the grid
proc pantile::gen::resstring_length {key value what} {
    variable resstring_limits
    lassign [dict get $resstring_limits $key] low high
    number resstring $key $value
    range resstring $key $value $low "" um $what
    range resstring $key $value "" $high um
    ongrid resstring $key $value
}

proc pantile::gen::resstring_check {params} {
    variable resstring_widths
    variable resstring_limits
    set name resstring
    require $name [resstring_defaults] $params

    set width [dict get $params width]
    number $name width $width
    set matched ""
    foreach kit $resstring_widths {
        if {abs($width - $kit) < 1e-9} {
            set matched $kit
        }
    }
    if {$matched eq ""} {
        error "$name: width = $width um is not one of the kit widths [join $resstring_widths {, }] um"
    }

    set length [resstring_length length [dict get $params length] "kit (P+ poly.1a)"]
    set segments [integer $name segments [dict get $params segments]]
    range $name segments $segments {*}[dict get $resstring_limits segments]
    set spacing [resstring_length spacing [dict get $params spacing] "kit (poly.2)"]
    set tap_width [resstring_length tap_width [dict get $params tap_width] "kit"]

    set checked [dict create width $matched length [um $length] segments [expr {$segments}] \
        spacing [um $spacing] tap_width [um $tap_width]]
    resstring_opening $checked
    return $checked
}

# the ring's opening, from the frame that the plan draws, must be within
# the largest opening that guardring takes
proc pantile::gen::resstring_opening {params} {
    variable guardring_limits
    lassign [dict get $guardring_limits opening] _ most
    lassign [dict get [resstring_frame $params] box] llx _ urx _
    set across [expr {$urx - $llx}]
    if {$across > $most + 1e-9} {
        dict with params {}
        error "resstring: segments = $segments, width = $width um and spacing = $spacing um make the ring's opening [um $across] um wide, above the maximum $most um"
    }
}

# the caller's values over the defaults, checked
proc pantile::gen::resstring_params {params} {
    resstring_check [merge resstring [resstring_defaults] $params]
}

# column k of the row: 0 and segments + 1 are the dummies; every column
# runs from the bottom of its lower contact to the top of its upper one
proc pantile::gen::resstring_frame {params} {
    variable resstring_rules
    dict with resstring_rules {}
    dict with params {}
    set columns [expr {$segments + 2}]
    set x0 [expr {$tap_width + $ring_space}]
    set y0 [expr {$tap_width + $ring_space}]
    set height [expr {$length - $length_delta + 2 * $contact_length}]
    set row [expr {$columns * $width + ($columns - 1) * $spacing}]
    set lefts {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend lefts [expr {$x0 + $k * ($width + $spacing)}]
    }
    return [dict create \
        lefts $lefts \
        bottom $y0 \
        top [expr {$y0 + $height}] \
        box [list $tap_width $tap_width [expr {$x0 + $row + $ring_space}] \
            [expr {$y0 + $height + $ring_space}]]]
}

# metal1 over one end contact of a column, as a box in um
proc pantile::gen::resstring_end_metal {params frame column end} {
    variable resstring_rules
    dict with resstring_rules {}
    set left [lindex [dict get $frame lefts] $column]
    set right [expr {$left + [dict get $params width]}]
    set inset [expr {$mcon_side - $metal1_margin}]
    set outer [expr {$mcon_end - $metal1_margin}]
    set inner [expr {$contact_length - $mcon_end + $metal1_margin}]
    if {$end eq "bottom"} {
        set bottom [dict get $frame bottom]
        return [list [expr {$left + $inset}] [expr {$bottom + $outer}] \
            [expr {$right - $inset}] [expr {$bottom + $inner}]]
    }
    set top [dict get $frame top]
    return [list [expr {$left + $inset}] [expr {$top - $inner}] \
        [expr {$right - $inset}] [expr {$top - $outer}]]
}

# body, end contacts, and an mcon area over each contact under metal1
proc pantile::gen::resstring_column {params frame column} {
    variable resstring_rules
    dict with resstring_rules {}
    set left [lindex [dict get $frame lefts] $column]
    set right [expr {$left + [dict get $params width]}]
    set bottom [dict get $frame bottom]
    set top [dict get $frame top]
    set shapes [list \
        [shape xhrpoly $left [expr {$bottom + $contact_length}] $right [expr {$top - $contact_length}]] \
        [shape xpc $left $bottom $right [expr {$bottom + $contact_length}]] \
        [shape xpc $left [expr {$top - $contact_length}] $right $top]]
    foreach end {bottom top} {
        set metal [resstring_end_metal $params $frame $column $end]
        lassign $metal llx lly urx ury
        lappend shapes \
            [shape mcon [expr {$llx + $metal1_margin}] [expr {$lly + $metal1_margin}] \
                [expr {$urx - $metal1_margin}] [expr {$ury - $metal1_margin}]] \
            [shape metal1 {*}$metal]
    }
    return $shapes
}

# node k joins segment k to segment k + 1; odd nodes lie at the top
proc pantile::gen::resstring_node_end {node} {
    expr {$node % 2 ? "top" : "bottom"}
}

# one metal1 strap over the ends that a node joins, a via1 at its outer
# edge and a metal2 pad over the via, which is the node's pin
proc pantile::gen::resstring_node {params frame node} {
    variable resstring_rules
    dict with resstring_rules {}
    set segments [dict get $params segments]
    set end [resstring_node_end $node]
    set first [expr {max($node, 1)}]
    set last [expr {min($node + 1, $segments)}]
    lassign [resstring_end_metal $params $frame $first $end] llx lly _ ury
    lassign [resstring_end_metal $params $frame $last $end] _ _ urx _
    set strap [shape metal1 $llx $lly $urx $ury]

    set centre [snap [expr {($llx + $urx) / 2.0}]]
    set half [expr {$via / 2.0}]
    if {$end eq "bottom"} {
        set vy0 [expr {$lly + $via_extend}]
    } else {
        set vy0 [expr {$ury - $via_extend - $via}]
    }
    set cut [shape via1 [expr {$centre - $half}] $vy0 [expr {$centre + $half}] [expr {$vy0 + $via}]]
    lassign $cut _ vx0 vy0 vx1 vy1
    set pad [shape metal2 [expr {$vx0 - $via_extend}] [expr {$vy0 - $via_extend}] \
        [expr {$vx1 + $via_extend}] [expr {$vy1 + $via_extend}]]
    return [dict create shapes [list $strap $cut $pad] pin $pad]
}

# each dummy's two ends run out on metal1 to the nearer side of the ring
proc pantile::gen::resstring_dummy_ties {params frame} {
    set shapes {}
    set last [expr {[dict get $params segments] + 1}]
    lassign [dict get $frame box] inner_left _ inner_right _
    foreach end {bottom top} {
        lassign [resstring_end_metal $params $frame 0 $end] _ lly urx ury
        lappend shapes [shape metal1 $inner_left $lly $urx $ury]
        lassign [resstring_end_metal $params $frame $last $end] llx lly _ ury
        lappend shapes [shape metal1 $llx $lly $inner_right $ury]
    }
    return $shapes
}

proc pantile::gen::resstring_ring {params frame} {
    variable resstring_rules
    guardring_plan [guardring_params [dict create type p box [dict get $frame box] \
        width [dict get $params tap_width] pitch [dict get $resstring_rules tap_pitch] net B]]
}

# every shape and pin in um, with the ring's lower left corner at the origin;
# pins T0 to TN from one end of the string to the other, then B
proc pantile::gen::resstring_plan {params} {
    variable resstring_rules
    set frame [resstring_frame $params]
    set segments [dict get $params segments]
    set ring [resstring_ring $params $frame]

    set shapes [dict get $ring shapes]
    set features [dict get $ring features]
    set pins [dict create]
    set uses [dict create]
    for {set column 0} {$column <= $segments + 1} {incr column} {
        lappend shapes {*}[resstring_column $params $frame $column]
    }
    for {set node 0} {$node <= $segments} {incr node} {
        set joint [resstring_node $params $frame $node]
        lappend shapes {*}[dict get $joint shapes]
        dict set pins T$node [dict get $joint pin]
        dict set uses T$node signal
    }
    lappend shapes {*}[resstring_dummy_ties $params $frame]

    set contact [dict get $resstring_rules contact_length]
    foreach column [list 0 [expr {$segments + 1}]] {
        set left [lindex [dict get $frame lefts] $column]
        lappend features [dummy_feature resistor $left [expr {[dict get $frame bottom] + $contact}] \
            [expr {$left + [dict get $params width]}] [expr {[dict get $frame top] - $contact}]]
    }

    dict set pins B [dict get $ring pins B]
    dict set uses B [dict get $ring uses B]
    return [dict create \
        shapes $shapes \
        pins $pins \
        uses $uses \
        features $features \
        outline [dict get $ring outline]]
}

# metals before the contacts, which Magic stacks on them
proc pantile::gen::resstring_draw {cell params} {
    set plan [resstring_plan $params]
    set saved [open_cell resstring $cell]
    paint_plan $plan {psd locali metal1 metal2 xhrpoly xpc psc mcon via1}
    finish_cell $saved
    return [dict get $plan pins]
}

proc pantile::gen::resstring {cell params} {
    cell_name resstring $cell
    set pins [resstring_draw $cell [resstring_params $params]]
    return [list $cell $pins]
}
