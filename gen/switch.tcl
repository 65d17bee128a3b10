namespace eval pantile::gen {
    # the kit's generator centres each device on its origin, so a width or
    # length that is an odd multiple of 0.005 um would come out 0.005 um off
    variable switch_step 0.01

    variable switch_limits [dict create \
        w         {"" 10.0} \
        l         {0.15 2.0} \
        nf        {1 20} \
        tap_width {0.29 1.0}]

    # metals, vias and taps around the row, in um
    variable switch_rules [dict create \
        m1_width 0.23 \
        m1_space 0.14 \
        via 0.26 \
        via_extend 0.03 \
        m2_bar 0.3 \
        spread 5.0]
}

# dummy_w follows w when it is not given
proc pantile::gen::switch_defaults {} {
    return [dict create \
        device nfet_01v8 \
        w 0.84 \
        l 0.15 \
        nf 1 \
        dummy_w 0.42 \
        tap_width 0.29]
}

proc pantile::gen::switch_length {name value min max {what ""}} {
    variable switch_step
    length switch $name $value $min $max $what
    set steps [expr {$value / $switch_step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "switch: $name = $value um is off the $switch_step um drawing step"
    }
    return $value
}

# half of w rounded down to the step, but never under the model minimum
proc pantile::gen::switch_dummy_width {device width} {
    variable switch_step
    variable model_wmin
    set half [expr {floor($width / 2.0 / $switch_step + 1e-6) * $switch_step}]
    if {[dict exists $model_wmin $device]} {
        set half [expr {max($half, [dict get $model_wmin $device])}]
    }
    format %.2f $half
}

proc pantile::gen::switch_check {params} {
    variable switch_limits
    require switch [switch_defaults] $params

    set device [choice switch device [dict get $params device] {nfet_01v8 pfet_01v8}]

    set w [dict get $params w]
    number switch w $w
    device_width switch w $device $w
    switch_length w $w {*}[dict get $switch_limits w]

    set l [switch_length l [dict get $params l] {*}[dict get $switch_limits l] "kit"]

    set nf [integer switch nf [dict get $params nf]]
    range switch nf $nf {*}[dict get $switch_limits nf]

    set dummy_w [dict get $params dummy_w]
    number switch dummy_w $dummy_w
    device_width switch dummy_w $device $dummy_w
    if {$dummy_w > $w} {
        error "switch: dummy_w = $dummy_w um is above the maximum w = $w um"
    }
    switch_length dummy_w $dummy_w "" ""

    # the ring is drawn from raw layers, so the grid is enough
    set tap_width [length switch tap_width [dict get $params tap_width] \
        {*}[dict get $switch_limits tap_width]]

    return [dict create device $device w [um $w] l [um $l] nf [expr {$nf}] \
        dummy_w [um $dummy_w] tap_width [um $tap_width]]
}

# this proc hides Tcl's switch command from every proc of the namespace, so
# code here must call ::switch
proc pantile::gen::switch {cell params} {
    cell_name switch $cell
    return [switch_draw $cell [switch_params $params]]
}

# the caller's values over the defaults, checked; dummy_w follows w unless given
proc pantile::gen::switch_params {params} {
    set merged [merge switch [switch_defaults] $params]
    set w [dict get $merged w]
    if {![dict exists $params dummy_w] && [string is double -strict $w] && $w == $w} {
        dict set merged dummy_w [switch_dummy_width [dict get $merged device] $w]
    }
    return [switch_check $merged]
}

# the three devices, placed apart so that each can be probed alone
proc pantile::gen::switch_devices {params} {
    variable switch_rules
    set devices [dict create]
    set x 0.0
    foreach {name width} [list \
            dummy_d [dict get $params dummy_w] \
            main [dict get $params w] \
            dummy_s [dict get $params dummy_w]] {
        place_box $x 0 $x 0
        dict set devices $name [kit_device x$name [dict get $params device] $width \
            [dict get $params l] [dict get $params nf]]
        set x [expr {$x + 2 * [dict get $devices $name half] + [dict get $switch_rules spread]}]
    }
    return $devices
}

# device centres and contact columns along the row; the outer columns carry
# via1 pads, which set the spacing
proc pantile::gen::switch_row {params devices} {
    variable switch_rules
    dict with switch_rules {}
    set tap [dict get $params tap_width]
    set column_half [expr {$via / 2.0}]
    set track [expr {$m1_space + $m1_width + $m1_space}]

    set row [dict create]
    set x [expr {$tap + $track + $column_half}]
    foreach name {dummy_d main dummy_s} {
        set columns [dict get $devices $name columns]
        set centre [expr {$x - [lindex $columns 0]}]
        set placed [lmap column $columns {expr {$column + $centre}}]
        dict set row $name [dict create x $centre columns $placed]
        set x [expr {[lindex $placed end] + 2 * $column_half + $track}]
    }
    dict set row width [expr {[lindex $placed end] + $column_half + $track + $tap}]
    return $row
}

# heights from the bottom of the tap ring: G bars at the switch's poly
# contacts, GD bars outside them, then the D and S bars
proc pantile::gen::switch_levels {params devices} {
    variable switch_rules
    dict with switch_rules {}
    set tap [dict get $params tap_width]
    set g_top [dict get $devices main top]
    set g_bottom [dict get $devices main bottom]
    if {$g_top eq {} || $g_bottom eq {}} {
        error "switch: the kit drew the switch without gate contacts on both ends"
    }

    set half_bar [expr {$m1_width / 2.0}]
    set gd_top [expr {$g_top + $half_bar + $m1_space}]
    set gd_bottom [expr {$g_bottom - $half_bar - $m1_space - $m1_width}]
    set d_bar [expr {$gd_top + $m1_width + $m2_bar}]
    set s_bar [expr {$gd_bottom - $m2_bar}]
    set y [expr {$tap - $s_bar}]

    return [dict create \
        y $y \
        g_top [expr {$y + $g_top}] \
        g_bottom [expr {$y + $g_bottom}] \
        gd_top [expr {$y + $gd_top}] \
        gd_bottom [expr {$y + $gd_bottom}] \
        d_bar [expr {$y + $d_bar}] \
        s_bar [expr {$y + $s_bar}] \
        height [expr {$y + $d_bar + $tap}]]
}

# G: a bar at each poly contact row of the switch, joined at both ends
proc pantile::gen::switch_gate_bars {row levels} {
    variable switch_rules
    dict with switch_rules {}
    set columns [dict get $row main columns]
    set half_bar [expr {$m1_width / 2.0}]
    set reach [expr {$via / 2.0 + $m1_space + $m1_width}]
    set left [expr {[lindex $columns 0] - $reach}]
    set right [expr {[lindex $columns end] + $reach}]
    set top [dict get $levels g_top]
    set bottom [dict get $levels g_bottom]

    set shapes {}
    foreach level [list $top $bottom] {
        lappend shapes [shape metal1 $left [expr {$level - $half_bar}] $right [expr {$level + $half_bar}]]
    }
    foreach side [list $left [expr {$right - $m1_width}]] {
        lappend shapes [shape metal1 $side [expr {$bottom - $half_bar}] \
            [expr {$side + $m1_width}] [expr {$top + $half_bar}]]
    }
    return [dict create shapes $shapes G [lindex $shapes 0]]
}

# GD: a loop just inside the tap ring, with a bar out to each dummy's poly contacts
proc pantile::gen::switch_dummy_gates {params devices row levels} {
    variable switch_rules
    dict with switch_rules {}
    set tap [dict get $params tap_width]
    set half_bar [expr {$m1_width / 2.0}]
    set left [expr {$tap + $m1_space}]
    set right [expr {[dict get $row width] - $tap - $m1_space}]
    set low [dict get $levels gd_bottom]
    set high [expr {[dict get $levels gd_top] + $m1_width}]

    set gd_bar [shape metal1 $left [dict get $levels gd_top] $right $high]
    set shapes [list \
        $gd_bar \
        [shape metal1 $left $low $right [expr {$low + $m1_width}]] \
        [shape metal1 $left $low [expr {$left + $m1_width}] $high] \
        [shape metal1 [expr {$right - $m1_width}] $low $right $high]]
    foreach name {dummy_d dummy_s} {
        set columns [dict get $row $name columns]
        if {$name eq "dummy_d"} {
            set from $left
            set to [expr {[lindex $columns end] - $via / 2.0}]
        } else {
            set from [expr {[lindex $columns 0] + $via / 2.0}]
            set to $right
        }
        foreach end {top bottom} {
            set level [dict get $devices $name $end]
            if {$level ne {}} {
                set level [expr {[dict get $levels y] + $level}]
                lappend shapes [shape metal1 $from [expr {$level - $half_bar}] \
                    $to [expr {$level + $half_bar}]]
            }
        }
    }
    return [dict create shapes $shapes GD $gd_bar]
}

# D and S on metal2: a via1 on every column, up to the D bar or down to the S
# bar; the switch alternates D and S, each dummy is shorted to its own side
proc pantile::gen::switch_straps {params row levels} {
    variable switch_rules
    dict with switch_rules {}
    set drains {}
    set sources {}
    set k 0
    foreach column [dict get $row main columns] {
        if {$k % 2 == 0} {
            lappend drains $column
        } else {
            lappend sources $column
        }
        incr k
    }
    lappend drains {*}[dict get $row dummy_d columns]
    lappend sources {*}[dict get $row dummy_s columns]

    set y [dict get $levels y]
    set half_via [expr {$via / 2.0}]
    set pad_low [expr {$y - $half_via - $via_extend}]
    set pad_high [expr {$y + $half_via + $via_extend}]
    set shapes {}
    foreach column [concat $drains $sources] {
        set left [expr {$column - $half_via}]
        set right [expr {$column + $half_via}]
        lappend shapes [shape metal1 $left $pad_low $right $pad_high] \
            [shape via1 $left [expr {$y - $half_via}] $right [expr {$y + $half_via}]]
    }
    foreach column $drains {
        lappend shapes [shape metal2 [expr {$column - $half_via}] $pad_low \
            [expr {$column + $half_via}] [dict get $levels d_bar]]
    }
    foreach column $sources {
        lappend shapes [shape metal2 [expr {$column - $half_via}] [dict get $levels s_bar] \
            [expr {$column + $half_via}] $pad_high]
    }

    set drains [lsort -real $drains]
    set sources [lsort -real $sources]
    set d_bar [shape metal2 [expr {[lindex $drains 0] - $half_via}] [expr {[dict get $levels d_bar] - $m2_bar}] \
        [expr {[lindex $drains end] + $half_via}] [dict get $levels d_bar]]
    set s_bar [shape metal2 [expr {[lindex $sources 0] - $half_via}] [dict get $levels s_bar] \
        [expr {[lindex $sources end] + $half_via}] [expr {[dict get $levels s_bar] + $m2_bar}]]
    lappend shapes $d_bar $s_bar
    return [dict create shapes $shapes D $d_bar S $s_bar]
}

# body tap ring at the densest contact pitch, with an n-well over it for a pfet
proc pantile::gen::switch_tap_ring {params row levels} {
    variable guardring_limits
    variable device_layers
    set tap [dict get $params tap_width]
    set body [dict get $device_layers [dict get $params device] body]
    return [guardring_plan [dict create \
        type [expr {$body eq "ground" ? "p" : "n"}] \
        box [list $tap $tap [expr {[dict get $row width] - $tap}] [expr {[dict get $levels height] - $tap}]] \
        width $tap \
        pitch [lindex [dict get $guardring_limits pitch] 0] \
        net B]]
}

# the channel of every dummy finger, for the layout check
proc pantile::gen::switch_features {params row levels} {
    set features {}
    set half_l [expr {[dict get $params l] / 2.0}]
    set half_w [expr {[dict get $params dummy_w] / 2.0}]
    set y [dict get $levels y]
    foreach name {dummy_d dummy_s} {
        set columns [dict get $row $name columns]
        for {set k 1} {$k < [llength $columns]} {incr k} {
            set x [expr {([lindex $columns $k-1] + [lindex $columns $k]) / 2.0}]
            lappend features [dummy_feature switch [expr {$x - $half_l}] [expr {$y - $half_w}] \
                [expr {$x + $half_l}] [expr {$y + $half_w}]]
        }
    }
    return $features
}

# ports in the order of the schematic
proc pantile::gen::switch_pins {params row bars} {
    set tap [dict get $params tap_width]
    set pins [dict create]
    foreach name {D S G GD} {
        dict set pins $name [dict get $bars $name]
    }
    dict set pins B [shape metal1 0 0 [dict get $row width] $tap]
    variable device_layers
    set body [dict get $device_layers [dict get $params device] body]
    set uses [dict create D signal S signal G signal GD signal B $body]
    return [dict create pins $pins uses $uses]
}

# every shape and pin of the cell in um, with the ring's lower left corner at
# the origin, and where each probed device must be moved
proc pantile::gen::switch_plan {params devices} {
    set row [switch_row $params $devices]
    set levels [switch_levels $params $devices]
    set gates [switch_gate_bars $row $levels]
    set dummy_gates [switch_dummy_gates $params $devices $row $levels]
    set straps [switch_straps $params $row $levels]
    set ring [switch_tap_ring $params $row $levels]

    set shapes [concat \
        [dict get $gates shapes] \
        [dict get $dummy_gates shapes] \
        [dict get $straps shapes] \
        [dict get $ring shapes]]
    set moves [dict create]
    foreach name {dummy_d main dummy_s} {
        set device [dict get $devices $name]
        dict set moves [dict get $device instance] [list \
            [expr {[dict get $row $name x] - [dict get $device x]}] \
            [expr {[dict get $levels y] - [dict get $device y]}]]
    }
    set bars [dict merge [dict remove $straps shapes] [dict remove $gates shapes] \
        [dict remove $dummy_gates shapes]]
    set plan [switch_pins $params $row $bars]
    dict set plan shapes $shapes
    dict set plan features [concat [dict get $ring features] [switch_features $params $row $levels]]
    dict set plan moves $moves
    dict set plan outline [rect 0 0 [dict get $row width] [dict get $levels height]]
    return $plan
}

proc pantile::gen::switch_draw {cell params} {
    set saved [open_cell switch $cell]
    set plan [switch_plan $params [switch_devices $params]]
    dict for {instance move} [dict get $plan moves] {
        move_instance $instance {*}$move
    }
    paint_plan $plan
    finish_cell $saved
    return [list $cell [dict get $plan pins]]
}
