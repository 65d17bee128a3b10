namespace eval pantile::gen {
    variable ccpair_limits [dict create \
        w         {"" 10.0} \
        l         {0.15 4.0} \
        fingers   {4 64} \
        rows      {1 8} \
        dummies   {1 4} \
        tap_width {0.29 1.0}]

    # contacts, metals and poly around the rows, in um
    variable ccpair_rules [dict create \
        cut 0.17 \
        gate_space 0.055 \
        diff_end 0.06 \
        li_extend 0.08 \
        mcon_end 0.06 \
        m1_side 0.03 \
        m1_space 0.14 \
        m2_space 0.14 \
        via 0.26 \
        via_extend 0.03 \
        endcap 0.13 \
        poly_side 0.05 \
        poly_end 0.08 \
        pc_space 0.235 \
        bar 0.3 \
        spine 0.32 \
        latchup 15.0]

    # painted in this order, contacts last so that no metal covers a cut
    variable ccpair_layers {ndiff pdiff poly locali metal1 metal2 ndc pdc pc mcon via1}
}

proc pantile::gen::ccpair_defaults {} {
    return [dict create \
        device nfet_01v8 \
        w 1.0 \
        l 0.5 \
        fingers 4 \
        rows 2 \
        dummies 1 \
        tap_width 0.29]
}

# each drain is shared by two fingers of one device, so a device has whole
# finger pairs; rows alternate with their mirror image (A and B swapped),
# and a row must balance alone when the row count is odd
proc pantile::gen::ccpair_pattern_check {fingers rows} {
    if {$fingers % 2} {
        error "ccpair: fingers = $fingers is odd, but the fingers of each device come in pairs around a shared drain"
    }
    set pairs [expr {$fingers / 2}]
    if {$pairs % $rows} {
        error "ccpair: fingers = $fingers makes $pairs finger pairs of each device, which do not split evenly over rows = $rows"
    }
    set per_row [expr {$pairs / $rows}]
    if {$rows % 2 && $per_row % 2} {
        error "ccpair: fingers = $fingers over rows = $rows puts $per_row finger pair(s) of each device in a row; with an odd row count every row must be common-centroid alone, which needs an even number of pairs a row"
    }
}

proc pantile::gen::ccpair_check {params} {
    variable ccpair_limits
    require ccpair [ccpair_defaults] $params

    set device [choice ccpair device [dict get $params device] {nfet_01v8 pfet_01v8}]

    set w [dict get $params w]
    number ccpair w $w
    device_width ccpair w $device $w
    length ccpair w $w {*}[dict get $ccpair_limits w]

    set l [length ccpair l [dict get $params l] {*}[dict get $ccpair_limits l] "kit"]

    set fingers [count ccpair fingers [dict get $params fingers] {*}[dict get $ccpair_limits fingers]]
    set rows [count ccpair rows [dict get $params rows] {*}[dict get $ccpair_limits rows]]
    set dummies [count ccpair dummies [dict get $params dummies] {*}[dict get $ccpair_limits dummies]]

    set tap_width [length ccpair tap_width [dict get $params tap_width] \
        {*}[dict get $ccpair_limits tap_width]]

    ccpair_pattern_check $fingers $rows

    set checked [dict create device $device w [um $w] l [um $l] fingers $fingers \
        rows $rows dummies $dummies tap_width [um $tap_width]]
    ccpair_latchup $checked
    return $checked
}

# the caller's values over the defaults, checked
proc pantile::gen::ccpair_params {params} {
    ccpair_check [merge ccpair [ccpair_defaults] $params]
}

# finger labels of every row, bottom row first: A, B, or D for a dummy
proc pantile::gen::ccpair_pattern {params} {
    set rows [dict get $params rows]
    set per_row [expr {[dict get $params fingers] / 2 / $rows}]
    set base {}
    if {$per_row % 2 == 0} {
        for {set k 0} {$k < $per_row / 2} {incr k} {
            lappend base A B B A
        }
    } else {
        for {set k 0} {$k < $per_row} {incr k} {
            lappend base A B
        }
    }
    set ends [lrepeat [dict get $params dummies] D]
    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        set fingers {}
        foreach device $base {
            if {$row % 2} {
                set device [string map {A B B A} $device]
            }
            lappend fingers $device $device
        }
        lappend pattern [concat $ends $fingers $ends]
    }
    return $pattern
}

# centroid of each device as {x y}: finger index times the pitch, and the
# row index or the given height of each row
proc pantile::gen::ccpair_centroids {pattern {pitch 1.0} {heights {}}} {
    set found [centroids $pattern D $heights]
    set result [dict create]
    foreach device [lsort [dict keys $found]] {
        lassign [dict get $found $device] y x
        dict set result $device [list [expr {$x * $pitch}] $y]
    }
    return $result
}

# columns, rows and spines in um, origin at the lower left of the ring's
# opening; column j sits between gates j-1 and j
proc pantile::gen::ccpair_frame {params} {
    variable ccpair_rules
    dict with ccpair_rules {}
    set w [dict get $params w]
    set l [dict get $params l]
    set gates [expr {[dict get $params fingers] * 2 / [dict get $params rows] + 2 * [dict get $params dummies]}]
    set pitch [expr {$l + $cut + 2 * $gate_space}]
    set strip [expr {$cut / 2.0 + $m1_side}]

    # left of the rows: DA spine on metal2, GA and S spines on metal1, then
    # the pad where each GA bar climbs to its metal2 jumper; the right side
    # is the mirror image for DB and GB, so both devices see the same wiring
    set da_spine [list $m2_space [expr {$m2_space + $spine}]]
    set ga_spine [list [expr {[lindex $da_spine 1] + $m2_space}] [expr {[lindex $da_spine 1] + $m2_space + $spine}]]
    set s_spine [list [expr {[lindex $ga_spine 1] + $m1_space}] [expr {[lindex $ga_spine 1] + $m1_space + $spine}]]
    set ga_pad [list [expr {[lindex $s_spine 1] + $m1_space}] [expr {[lindex $s_spine 1] + $m1_space + $spine}]]
    set first [expr {[lindex $ga_pad 0] + $strip}]

    set columns {}
    for {set j 0} {$j <= $gates} {incr j} {
        lappend columns [expr {$first + $j * $pitch}]
    }
    set gate_left [lmap column [lrange $columns 0 end-1] {expr {$column + $cut / 2.0 + $gate_space}}]

    set last [expr {[lindex $columns end] + $strip}]
    set gb_pad [list [expr {$last - $spine}] $last]
    set right_spine [list [expr {$last + $m1_space}] [expr {$last + $m1_space + $spine}]]
    set gb_spine [list [expr {[lindex $right_spine 1] + $m1_space}] [expr {[lindex $right_spine 1] + $m1_space + $spine}]]
    set db_spine [list [expr {[lindex $gb_spine 1] + $m2_space}] [expr {[lindex $gb_spine 1] + $m2_space + $spine}]]
    set width [expr {[lindex $db_spine 1] + $m2_space}]

    # row levels above the diffusion's bottom edge
    set level1 [expr {$w + $pc_space + $cut / 2.0}]
    set level2 [expr {$level1 + $cut + 2 * $m1_side + $m1_space}]
    set upper_bar [expr {$level2 + $via / 2.0 + $m2_space}]
    set s_bar [expr {-$m1_space - $bar}]
    set lower_bar [expr {$s_bar - $bar}]
    set row_pitch [expr {$upper_bar + $bar + $m2_space - $lower_bar}]
    set bottom [expr {$m2_space - $lower_bar}]
    set rows [dict get $params rows]
    set height [expr {$bottom + ($rows - 1) * $row_pitch + $upper_bar + $bar + $m2_space}]

    return [dict create \
        gates $gates pitch $pitch columns $columns gate_left $gate_left \
        diff_left [expr {$first - $cut / 2.0 - $gate_space}] \
        diff_right [expr {[lindex $columns end] + $cut / 2.0 + $gate_space}] \
        da_spine $da_spine ga_spine $ga_spine s_spine $s_spine ga_pad $ga_pad \
        gb_pad $gb_pad right_spine $right_spine gb_spine $gb_spine db_spine $db_spine \
        level1 $level1 level2 $level2 upper_bar $upper_bar s_bar $s_bar lower_bar $lower_bar bar $bar \
        row_pitch $row_pitch bottom $bottom width $width height $height]
}

# every diffusion must lie within 15 um of a ring contact (LU.2, LU.3); the
# contacts sit in the middle of the strips, a grid step off where the tap
# width is an odd number of steps, so no row may reach into the opening
# shrunk by 15 um less half the tap width rounded up to the grid
proc pantile::gen::ccpair_latchup {params} {
    variable ccpair_rules
    variable grid
    set frame [ccpair_frame $params]
    set latchup [dict get $ccpair_rules latchup]
    set reach [expr {$latchup - ceil([dict get $params tap_width] / 2.0 / $grid - 1e-6) * $grid}]
    set w [dict get $params w]
    set rule [expr {[dict get $params device] eq "nfet_01v8" ? "LU.2" : "LU.3"}]
    set left [expr {max($reach, [dict get $frame diff_left])}]
    set right [expr {min([dict get $frame width] - $reach, [dict get $frame diff_right])}]
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        lassign [ccpair_place $frame $row [list diffusion 0 0 0 $w]] _ _ y _ top
        set low [expr {max($reach, $y)}]
        set high [expr {min([dict get $frame height] - $reach, $top)}]
        if {$right > $left + 1e-9 && $high > $low + 1e-9} {
            error [format "ccpair: row %d would have diffusion more than %s um from the tap ring's contacts (%s) in a %s x %s um opening; use fewer fingers a row or fewer rows" \
                [expr {$row + 1}] $latchup $rule [um [dict get $frame width]] [um [dict get $frame height]]]
        }
    }
}

# a poly head with its contact across a group of gates, at a height; the
# contact keeps the poly enclosure on every side
proc pantile::gen::ccpair_head {left right centre} {
    variable ccpair_rules
    dict with ccpair_rules {}
    set half [expr {$cut / 2.0}]
    if {$right - $left - 2 * $poly_side >= $cut} {
        set pc [list [expr {$left + $poly_side}] [expr {$right - $poly_side}]]
    } else {
        set middle [expr {($left + $right) / 2.0}]
        set pc [list [expr {$middle - $half}] [expr {$middle + $half}]]
    }
    lassign $pc pc_left pc_right
    set head [list [expr {min($left, $pc_left - $poly_side)}] [expr {$centre - $half - $poly_end}] \
        [expr {max($right, $pc_right + $poly_side)}] [expr {$centre + $half + $poly_end}]]
    return [dict create pc [list $pc_left [expr {$centre - $half}] $pc_right [expr {$centre + $half}]] head $head]
}

# one row with its diffusion's bottom edge at zero: diffusion, gates,
# contact columns, the bars of its nets and the gate jumpers; returns the
# shapes, the cuts, the bar of each net and the dummy channels
proc pantile::gen::ccpair_row {params frame fingers row} {
    variable device_layers
    set diffusion [dict get $device_layers [dict get $params device] diffusion]
    set s_bar [dict get $frame s_bar]
    set bar [dict get $frame bar]

    # the alternate rows swap the contact levels of A and B, and which drain
    # crosses the gate bars
    if {$row % 2} {
        set levels [dict create A [dict get $frame level2] B [dict get $frame level1]]
        set upper B
    } else {
        set levels [dict create A [dict get $frame level1] B [dict get $frame level2]]
        set upper A
    }

    set s_bar_box [list [lindex [dict get $frame s_spine] 0] $s_bar \
        [lindex [dict get $frame right_spine] 1] [expr {$s_bar + $bar}]]
    set shapes [list \
        [shape $diffusion [dict get $frame diff_left] 0.0 [dict get $frame diff_right] [dict get $params w]] \
        [shape metal1 {*}$s_bar_box]]
    set cuts {}

    set columns [ccpair_columns $params $frame $fingers]
    set drains [ccpair_drain_bars $params $frame [dict get $columns drains] $upper]
    set gates [ccpair_gates $params $frame $fingers $levels]
    set gate_bars [ccpair_gate_bars $frame [dict get $gates heads]]
    foreach step [list $columns $drains $gates $gate_bars] {
        lappend shapes {*}[dict get $step shapes]
        if {[dict exists $step cuts]} {
            lappend cuts {*}[dict get $step cuts]
        }
    }

    set bars [dict merge [dict create S $s_bar_box] [dict get $drains bars] [dict get $gate_bars bars]]
    return [dict create shapes $shapes cuts $cuts bars $bars \
        channels [ccpair_channels $params $frame $fingers]]
}

# contact columns: source, or the drain of the pair around it with a via1
# at mid-height; returns the x of every drain by device
proc pantile::gen::ccpair_columns {params frame fingers} {
    variable ccpair_rules
    variable device_layers
    dict with ccpair_rules {}
    set w [dict get $params w]
    set dummies [dict get $params dummies]
    set contact [dict get $device_layers [dict get $params device] contact]
    set half [expr {$cut / 2.0}]
    set strip [expr {$half + $m1_side}]
    set half_via [expr {$via / 2.0}]
    set middle [snap [expr {$w / 2.0}]]
    set active [expr {[llength $fingers] - 2 * $dummies}]
    set top [expr {$w - $diff_end + $mcon_end}]

    set shapes {}
    set cuts {}
    set drains [dict create A {} B {}]
    set j 0
    foreach x [dict get $frame columns] {
        set a [expr {$j - $dummies}]
        lappend shapes [shape locali [expr {$x - $half}] [expr {$diff_end - $li_extend}] \
            [expr {$x + $half}] [expr {$w - $diff_end + $li_extend}]]
        set cut_box [list [expr {$x - $half}] $diff_end [expr {$x + $half}] [expr {$w - $diff_end}]]
        lappend cuts [shape $contact {*}$cut_box] [shape mcon {*}$cut_box]
        if {$a % 2 && $a > 0 && $a < $active} {
            dict lappend drains [lindex $fingers $j] $x
            lappend shapes [shape metal1 [expr {$x - $strip}] [expr {$diff_end - $mcon_end}] \
                    [expr {$x + $strip}] $top] \
                [shape metal1 [expr {$x - $half_via}] [expr {$middle - $half_via - $via_extend}] \
                    [expr {$x + $half_via}] [expr {$middle + $half_via + $via_extend}]]
            lappend cuts [shape via1 [expr {$x - $half_via}] [expr {$middle - $half_via}] \
                [expr {$x + $half_via}] [expr {$middle + $half_via}]]
        } else {
            lappend shapes [shape metal1 [expr {$x - $strip}] [dict get $frame s_bar] [expr {$x + $strip}] $top]
        }
        incr j
    }
    return [dict create shapes $shapes cuts $cuts drains $drains]
}

# drains: straps up to the upper bar or down to the lower one, each bar out
# to its own side's spine; upper names the device whose bar is above
proc pantile::gen::ccpair_drain_bars {params frame drains upper} {
    variable ccpair_rules
    dict with ccpair_rules {}
    dict with frame {}
    set half_via [expr {$via / 2.0}]
    set middle [snap [expr {[dict get $params w] / 2.0}]]

    set shapes {}
    set bars [dict create]
    foreach device {A B} net {DA DB} {
        set xs [dict get $drains $device]
        if {$device eq "A"} {
            set span [list [lindex $da_spine 0] [expr {[lindex $xs end] + $half_via}]]
        } else {
            set span [list [expr {[lindex $xs 0] - $half_via}] [lindex $db_spine 1]]
        }
        if {$device eq $upper} {
            set box [list [lindex $span 0] $upper_bar [lindex $span 1] [expr {$upper_bar + $bar}]]
            set reach [list [expr {$middle - $half_via - $via_extend}] [lindex $box 3]]
        } else {
            set box [list [lindex $span 0] $lower_bar [lindex $span 1] [expr {$lower_bar + $bar}]]
            set reach [list [lindex $box 1] [expr {$middle + $half_via + $via_extend}]]
        }
        lappend shapes [shape metal2 {*}$box]
        foreach x $xs {
            lappend shapes [shape metal2 [expr {$x - $half_via}] [lindex $reach 0] [expr {$x + $half_via}] [lindex $reach 1]]
        }
        dict set bars $net $box
    }
    return [dict create shapes $shapes bars $bars]
}

# gates: each active pair has one head at its device's level; the dummy
# groups at both ends have theirs under the row, tied out to the ring on li;
# returns the poly contacts of each device
proc pantile::gen::ccpair_gates {params frame fingers levels} {
    variable ccpair_rules
    dict with ccpair_rules {}
    set w [dict get $params w]
    set l [dict get $params l]
    set dummies [dict get $params dummies]
    set active [expr {[llength $fingers] - 2 * $dummies}]
    set gate_left [dict get $frame gate_left]

    set groups [list [list D 0 [expr {$dummies - 1}]]]
    for {set k $dummies} {$k < $dummies + $active} {incr k 2} {
        lappend groups [list [lindex $fingers $k] $k [expr {$k + 1}]]
    }
    lappend groups [list D [expr {$dummies + $active}] [expr {[llength $fingers] - 1}]]

    set shapes {}
    set cuts {}
    set heads [dict create A {} B {} D {}]
    foreach group $groups {
        lassign $group device from to
        if {$device eq "D"} {
            set centre [expr {-$pc_space - $cut / 2.0}]
        } else {
            set centre [dict get $levels $device]
        }
        set drawn [ccpair_head [lindex $gate_left $from] [expr {[lindex $gate_left $to] + $l}] $centre]
        set head [dict get $drawn head]
        dict lappend heads $device [dict get $drawn pc]
        lappend shapes [shape poly {*}$head]
        lappend cuts [shape pc {*}[dict get $drawn pc]]
        if {$device eq "D"} {
            set span [list [lindex $head 1] [expr {$w + $endcap}]]
        } else {
            set span [list [expr {-$endcap}] [lindex $head 3]]
        }
        foreach x [lrange $gate_left $from $to] {
            lappend shapes [shape poly $x [lindex $span 0] [expr {$x + $l}] [lindex $span 1]]
        }
    }

    lassign [dict get $heads D] left_pc right_pc
    lappend shapes \
        [shape locali 0 [lindex $left_pc 1] [expr {[lindex $left_pc 2] + $li_extend}] [lindex $left_pc 3]] \
        [shape locali [expr {[lindex $right_pc 0] - $li_extend}] [lindex $right_pc 1] \
            [dict get $frame width] [lindex $right_pc 3]]
    return [dict create shapes $shapes cuts $cuts heads $heads]
}

# gate bars: li and metal1 over each device's contacts, out to a pad at the
# row's end, where a metal2 jumper crosses the S spine to the gate's own
# spine
proc pantile::gen::ccpair_gate_bars {frame heads} {
    variable ccpair_rules
    dict with ccpair_rules {}
    set half_via [expr {$via / 2.0}]

    set shapes {}
    set cuts {}
    set bars [dict create]
    foreach device {A B} net {GA GB} {
        set pcs [dict get $heads $device]
        lassign [lindex $pcs 0] _ low _ high
        set centre [expr {($low + $high) / 2.0}]
        set left [expr {[lindex $pcs 0 0] - $li_extend}]
        set right [expr {[lindex $pcs end 2] + $li_extend}]
        lappend shapes [shape locali $left $low $right $high]
        foreach pc $pcs {
            lappend cuts [shape mcon {*}$pc]
        }
        if {$device eq "A"} {
            lassign [dict get $frame ga_pad] pad_left pad_right
            lassign [dict get $frame ga_spine] spine_left spine_right
            set gate_bar [list $pad_left [expr {$low - $m1_side}] $right [expr {$high + $m1_side}]]
            set jumper [list $spine_left $pad_right]
        } else {
            lassign [dict get $frame gb_pad] pad_left pad_right
            lassign [dict get $frame gb_spine] spine_left spine_right
            set gate_bar [list $left [expr {$low - $m1_side}] $pad_right [expr {$high + $m1_side}]]
            set jumper [list $pad_left $spine_right]
        }
        set pad_low [expr {$centre - $half_via}]
        set pad_high [expr {$centre + $half_via}]
        lappend shapes [shape metal1 {*}$gate_bar] \
            [shape metal1 $pad_left $pad_low $pad_right $pad_high] \
            [shape metal2 [lindex $jumper 0] $pad_low [lindex $jumper 1] $pad_high]
        foreach {from to} [list $pad_left $pad_right $spine_left $spine_right] {
            lappend cuts [shape via1 [expr {$from + $via_extend}] $pad_low [expr {$to - $via_extend}] $pad_high]
        }
        dict set bars $net [list $spine_left $pad_low $spine_right $pad_high]
    }
    return [dict create shapes $shapes cuts $cuts bars $bars]
}

# the channel under every dummy gate, w high and l wide
proc pantile::gen::ccpair_channels {params frame fingers} {
    set l [dict get $params l]
    set channels {}
    foreach k [lsearch -all $fingers D] {
        set x [lindex [dict get $frame gate_left] $k]
        lappend channels [list channel $x 0.0 [expr {$x + $l}] [dict get $params w]]
    }
    return $channels
}

# a row's shape in the opening; the odd rows are turned upside down, so
# that the two rows of a pair face each other with their gate sides or
# their source sides and the outermost drain bars belong to A and B
proc pantile::gen::ccpair_place {frame row box} {
    lassign $box layer llx lly urx ury
    set slot [expr {[dict get $frame bottom] + $row * [dict get $frame row_pitch]}]
    if {$row % 2 == 0} {
        return [shape $layer $llx [expr {$slot + $lly}] $urx [expr {$slot + $ury}]]
    }
    set axis [expr {$slot + [dict get $frame lower_bar] + [dict get $frame upper_bar] + [dict get $frame bar]}]
    return [shape $layer $llx [expr {$axis - $ury}] $urx [expr {$axis - $lly}]]
}

# every row placed in the opening; returns the shapes, the cuts, the dummy
# channels, the span of each net's bars in y and the height of every row's
# middle above the ring's outer edge
proc pantile::gen::ccpair_rows {params frame pattern} {
    set tap [dict get $params tap_width]
    set shapes {}
    set cuts {}
    set channels {}
    set spans [dict create]
    set heights {}
    set row 0
    foreach fingers $pattern {
        set drawn [ccpair_row $params $frame $fingers $row]
        foreach key {shapes cuts channels} {
            foreach box [dict get $drawn $key] {
                lappend $key [ccpair_place $frame $row $box]
            }
        }
        dict for {net box} [dict get $drawn bars] {
            lassign [ccpair_place $frame $row [list bar {*}$box]] _ _ low _ high
            dict lappend spans $net $low $high
        }
        lassign [ccpair_place $frame $row [list diffusion 0 0 0 [dict get $params w]]] _ _ low _ high
        lappend heights [expr {$tap + ($low + $high) / 2.0}]
        incr row
    }
    return [dict create shapes $shapes cuts $cuts channels $channels spans $spans heights $heights]
}

# spines join the rows, and are the pins; the spines of a pair of nets run
# the same length, to load A and B alike
proc pantile::gen::ccpair_spines {frame spans} {
    set shapes {}
    set pins [dict create]
    foreach {net layer spine} {DA metal2 da DB metal2 db GA metal1 ga GB metal1 gb S metal1 right S metal1 s} {
        set span [dict get $spans $net]
        foreach {one other} {DA DB DB DA GA GB GB GA} {
            if {$net eq $one} {
                lappend span {*}[dict get $spans $other]
            }
        }
        set span [lsort -real $span]
        lassign [dict get $frame ${spine}_spine] left right
        set pin [shape $layer $left [lindex $span 0] $right [lindex $span end]]
        lappend shapes $pin
        dict set pins $net $pin
    }
    return [dict create shapes $shapes pins $pins]
}

# the pair's boxes by layer in the paint order
proc pantile::gen::ccpair_order {boxes} {
    variable ccpair_layers
    foreach box $boxes {
        if {[lindex $box 0] ni $ccpair_layers} {
            error "ccpair: layer [lindex $box 0] is not in the paint order ([join $ccpair_layers {, }])"
        }
    }
    set ordered {}
    foreach layer $ccpair_layers {
        foreach box $boxes {
            if {[lindex $box 0] eq $layer} {
                lappend ordered $box
            }
        }
    }
    return $ordered
}

# the body tap ring around the opening, drawn by the guard ring generator
proc pantile::gen::ccpair_ring {params frame} {
    variable device_layers
    variable guardring_limits
    set type [expr {[dict get $device_layers [dict get $params device] body] eq "ground" ? "p" : "n"}]
    guardring_plan [guardring_params [dict create type $type \
        box [rect 0 0 [dict get $frame width] [dict get $frame height]] \
        width [dict get $params tap_width] pitch [lindex [dict get $guardring_limits pitch] 0] net B]]
}

# the ring and every dummy channel for the layout check, shifted as the shapes
proc pantile::gen::ccpair_features {ring channels tap} {
    set features {}
    foreach feature [dict get $ring features] {
        lassign $feature kind type llx lly urx ury width pitch
        lappend features [ring_feature $type {*}[lrange [ccpair_shift [list ring $llx $lly $urx $ury] $tap] 1 end] \
            $width $pitch]
    }
    foreach channel $channels {
        lappend features [dummy_feature centroid {*}[lrange [ccpair_shift $channel $tap] 1 end]]
    }
    return $features
}

# centroids in um, from the gate centres
proc pantile::gen::ccpair_centroids_um {params frame pattern heights} {
    set origin [expr {[dict get $params tap_width] + [lindex [dict get $frame gate_left] 0] + [dict get $params l] / 2.0}]
    set centroids [dict create]
    dict for {device centre} [ccpair_centroids $pattern [dict get $frame pitch] $heights] {
        lassign $centre x y
        dict set centroids $device [list [um [expr {$origin + $x}]] [um $y]]
    }
    return $centroids
}

# every shape and pin of the pair in um, with the ring's lower left corner
# at the origin
proc pantile::gen::ccpair_plan {params} {
    set frame [ccpair_frame $params]
    set pattern [ccpair_pattern $params]
    set tap [dict get $params tap_width]
    set rows [ccpair_rows $params $frame $pattern]
    set spines [ccpair_spines $frame [dict get $rows spans]]
    set pins [dict get $spines pins]
    set ordered [ccpair_order [concat [dict get $rows shapes] [dict get $spines shapes] [dict get $rows cuts]]]
    set ring [ccpair_ring $params $frame]

    # shift so that the ring's outer corner is the origin
    set shapes [lmap box [concat $ordered [dict get $ring shapes]] {ccpair_shift $box $tap}]
    set shifted [dict create]
    dict for {net pin} [dict merge $pins [dict get $ring pins]] {
        dict set shifted $net [ccpair_shift $pin $tap]
    }
    set uses [dict merge [dict create DA signal DB signal GA signal GB signal S signal] [dict get $ring uses]]
    return [dict create \
        shapes $shapes \
        pins $shifted \
        uses $uses \
        features [ccpair_features $ring [dict get $rows channels] $tap] \
        outline [lrange [ccpair_shift [list outline {*}[dict get $ring outline]] $tap] 1 end] \
        centroids [ccpair_centroids_um $params $frame $pattern [dict get $rows heights]] \
        pattern $pattern]
}

proc pantile::gen::ccpair_shift {box offset} {
    lassign $box layer llx lly urx ury
    shape $layer [expr {$llx + $offset}] [expr {$lly + $offset}] [expr {$urx + $offset}] [expr {$ury + $offset}]
}

proc pantile::gen::ccpair_draw {cell params} {
    set plan [ccpair_plan $params]
    set saved [open_cell ccpair $cell]
    paint_plan $plan
    finish_cell $saved
    return [list $cell [dict get $plan pins]]
}

proc pantile::gen::ccpair {cell params} {
    cell_name ccpair $cell
    return [ccpair_draw $cell [ccpair_params $params]]
}
