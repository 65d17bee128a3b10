namespace eval pantile::gen {
    # cap_mim_m3_1 and the metals around it, in um
    variable mimarray_rules [dict create \
        unit_min 2.0 \
        unit_max 30.0 \
        capm_space 0.84 \
        capm_contact_inset 0.2 \
        plate_inset 0.195 \
        metal4_width 0.4 \
        metal4_space 0.4 \
        via3_size 0.32 \
        via3_metal4_enclosure 0.005 \
        via3_capm_space 0.3 \
        via2_size 0.28 \
        via1_size 0.26 \
        via_pitch 1.0 \
        via_margin 0.06 \
        sheet_margin 0.3 \
        band_height 0.8 \
        gap_max 10.0 \
        grid_max 16 \
        nets_max 2 \
        shields {metal1 metal2}]
}

proc pantile::gen::mimarray_defaults {} {
    return {
        w 2.0
        l 2.0
        rows 4
        columns 4
        map {}
        dummies 1
        shield metal2
        ground VSS
        column_gap 0.84
        row_gap 1.61
    }
}

# two metal4 tracks must fit between rows, one for each neighbouring row
proc pantile::gen::mimarray_row_gap_min {} {
    variable mimarray_rules
    dict with mimarray_rules {
        return [expr {round(1000 * (2 * $metal4_width + 3 * $metal4_space - 2 * $plate_inset)) / 1000.0}]
    }
}

proc pantile::gen::mimarray_check {params} {
    variable mimarray_rules
    set name mimarray
    require $name [mimarray_defaults] $params
    dict with mimarray_rules {}

    # unit size
    foreach key {w l} {
        set value [dict get $params $key]
        number $name $key $value
        range $name $key $value $unit_min $unit_max um "kit"
        ongrid $name $key $value
    }

    # grid
    foreach key {rows columns} {
        set value [dict get $params $key]
        integer $name $key $value
        range $name $key $value 1 $grid_max
    }
    set rows [dict get $params rows]
    set columns [dict get $params columns]

    # gaps between plates
    set value [dict get $params column_gap]
    number $name column_gap $value
    range $name column_gap $value $capm_space "" um "kit (capm.2a)"
    range $name column_gap $value "" $gap_max um
    ongrid $name column_gap $value
    set value [dict get $params row_gap]
    number $name row_gap $value
    range $name row_gap $value [mimarray_row_gap_min] "" um "two-track"
    range $name row_gap $value "" $gap_max um
    ongrid $name row_gap $value

    choice $name dummies [dict get $params dummies] {0 1}
    choice $name shield [dict get $params shield] $shields

    set ground [dict get $params ground]
    if {![is_identifier $ground]} {
        error "$name: ground = '$ground' is not a legal net name (a letter or underscore, then letters, digits or underscores)"
    }

    mimarray_check_map [dict get $params map] $rows $columns $ground
    return $params
}

# map: a list of rows, each a list of net names, at most two nets
proc pantile::gen::mimarray_check_map {map rows columns ground} {
    variable mimarray_rules
    set name mimarray
    set nets_max [dict get $mimarray_rules nets_max]
    if {[catch {llength $map} count]} {
        error "$name: map = '$map' is not a list of rows"
    }
    if {$count != $rows} {
        error "$name: map has $count rows, expected exactly rows = $rows"
    }
    set nets {}
    set row 0
    foreach entries $map {
        incr row
        if {[catch {llength $entries} count]} {
            error "$name: map row $row = '$entries' is not a list of net names"
        }
        if {$count != $columns} {
            error "$name: map row $row has $count entries, expected exactly columns = $columns"
        }
        set column 0
        foreach net $entries {
            incr column
            if {![is_identifier $net]} {
                error "$name: map entry '$net' at row $row, column $column is not a legal net name (a letter or underscore, then letters, digits or underscores)"
            }
            if {[string equal -nocase $net $ground]} {
                error "$name: map entry '$net' at row $row, column $column is the ground net; an active unit needs a net of its own"
            }
            foreach known $nets {
                if {$known ne $net && [string equal -nocase $known $net]} {
                    error "$name: map nets '$known' and '$net' differ only in case, which SPICE reads as one net"
                }
            }
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {[llength $nets] > $nets_max} {
        error "$name: map names [llength $nets] nets ([join $nets {, }]), above the maximum $nets_max that the metal4 tracks can route"
    }
}

# nets in the order of their first unit, top row first
proc pantile::gen::mimarray_nets {map} {
    set nets {}
    foreach entries $map {
        foreach net $entries {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# centroid of each net as {row column}, counted from the top left unit
proc pantile::gen::mimarray_centroids {map} {
    centroids $map
}

# the nets whose centroid is not that of the first net, as a warning text each
proc pantile::gen::mimarray_centroid_warnings {map} {
    set centroids [mimarray_centroids $map]
    set warnings {}
    set first ""
    dict for {net centroid} $centroids {
        if {$first eq ""} {
            set first $net
            set reference $centroid
            continue
        }
        lassign $centroid row column
        lassign $reference row0 column0
        if {abs($row - $row0) > 1e-9 || abs($column - $column0) > 1e-9} {
            lappend warnings [format "mimarray: warning: map is not common-centroid, net %s has its centroid at row %g, column %g and net %s at row %g, column %g" \
                $net [expr {$row + 1}] [expr {$column + 1}] $first [expr {$row0 + 1}] [expr {$column0 + 1}]]
        }
    }
    return $warnings
}

# unit grid, pitches and the metal3 sheet, in um, origin at the lower left of the sheet
proc pantile::gen::mimarray_frame {params} {
    variable mimarray_rules
    dict with mimarray_rules {}
    dict with params {}

    set ring [expr {$dummies ? 1 : 0}]
    set unit_rows [expr {$rows + 2 * $ring}]
    set unit_columns [expr {$columns + 2 * $ring}]
    set array_width [expr {$unit_columns * $w + ($unit_columns - 1) * $column_gap}]
    set array_height [expr {$unit_rows * $l + ($unit_rows - 1) * $row_gap}]
    set drop [expr {$via3_capm_space + $via3_size + $via3_metal4_enclosure}]

    # the top and bottom bands carry the shield ties
    set x0 [expr {$sheet_margin + $ring * $drop}]
    set y0 [expr {$sheet_margin + $band_height + $ring * $drop}]

    return [dict create \
        ring $ring \
        unit_rows $unit_rows \
        unit_columns $unit_columns \
        pitch_x [expr {$w + $column_gap}] \
        pitch_y [expr {$l + $row_gap}] \
        array_width $array_width \
        drop $drop \
        x0 $x0 \
        y0 $y0 \
        sheet [list 0.0 0.0 [expr {$array_width + 2 * $x0}] [expr {$array_height + 2 * $y0}]]]
}

# plates and contacts of every unit, top row first, with a stub from each
# active unit to its net's track and a via3 drop from each dummy to the sheet;
# returns the shapes, the track span of each net and row, and a shield
# feature for each unit
proc pantile::gen::mimarray_units {params frame} {
    variable mimarray_rules
    dict with mimarray_rules {}
    dict with frame {}
    set map [dict get $params map]
    set upper [lindex [mimarray_nets $map] 0]
    set rows [dict get $params rows]
    set columns [dict get $params columns]

    set shapes {}
    set features {}
    set tracks [dict create]
    for {set i 0} {$i < $unit_rows} {incr i} {
        for {set j 0} {$j < $unit_columns} {incr j} {
            set llx [expr {$x0 + $j * $pitch_x}]
            set lly [expr {$y0 + ($unit_rows - 1 - $i) * $pitch_y}]
            set unit [list $llx $lly [expr {$llx + [dict get $params w]}] [expr {$lly + [dict get $params l]}]]
            lappend shapes {*}[mimarray_unit $unit]
            lappend features [shield_feature [dict get $params shield] [dict get $params ground] {*}$unit]

            set row [expr {$i - $ring}]
            set column [expr {$j - $ring}]
            if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
                set net [lindex $map $row $column]
                lassign [mimarray_stub $unit [expr {$net eq $upper}]] stub span
                lappend shapes $stub
                dict set tracks [list $net $row] $span
            } else {
                lappend shapes {*}[mimarray_drop $unit $i $j $unit_rows]
            }
        }
    }
    return [dict create shapes $shapes tracks $tracks features $features]
}

proc pantile::gen::mimarray_unit {unit} {
    variable mimarray_rules
    dict with mimarray_rules {}
    lassign $unit llx lly urx ury
    return [list \
        [shape mimcap $llx $lly $urx $ury] \
        [shape mimcc [expr {$llx + $capm_contact_inset}] [expr {$lly + $capm_contact_inset}] \
            [expr {$urx - $capm_contact_inset}] [expr {$ury - $capm_contact_inset}]] \
        [shape metal4 [expr {$llx + $plate_inset}] [expr {$lly + $plate_inset}] \
            [expr {$urx - $plate_inset}] [expr {$ury - $plate_inset}]]]
}

# an active unit's stub to its track, above for the first net and below for
# the second; returns the stub and the track's span
proc pantile::gen::mimarray_stub {unit above} {
    variable mimarray_rules
    dict with mimarray_rules {}
    lassign $unit llx lly urx ury
    set px0 [expr {$llx + $plate_inset}]
    set px1 [expr {$urx - $plate_inset}]
    if {$above} {
        set ty0 [expr {$ury - $plate_inset + $metal4_space}]
        set stub [shape metal4 $px0 [expr {$ury - $plate_inset}] $px1 $ty0]
        return [list $stub [list $ty0 [expr {$ty0 + $metal4_width}]]]
    }
    set ty1 [expr {$lly + $plate_inset - $metal4_space}]
    set stub [shape metal4 $px0 $ty1 $px1 [expr {$lly + $plate_inset}]]
    return [list $stub [list [expr {$ty1 - $metal4_width}] $ty1]]
}

# a dummy's top plate dropped to the sheet through via3 on its outer side
proc pantile::gen::mimarray_drop {unit i j unit_rows} {
    variable mimarray_rules
    dict with mimarray_rules {}
    lassign $unit llx lly urx ury
    if {$i == 0} {
        set vy0 [expr {$ury + $via3_capm_space}]
        set vx0 [expr {($llx + $urx - $via3_size) / 2.0}]
    } elseif {$i == $unit_rows - 1} {
        set vy0 [expr {$lly - $via3_capm_space - $via3_size}]
        set vx0 [expr {($llx + $urx - $via3_size) / 2.0}]
    } elseif {$j == 0} {
        set vx0 [expr {$llx - $via3_capm_space - $via3_size}]
        set vy0 [expr {($lly + $ury - $via3_size) / 2.0}]
    } else {
        set vx0 [expr {$urx + $via3_capm_space}]
        set vy0 [expr {($lly + $ury - $via3_size) / 2.0}]
    }
    set vx0 [snap $vx0]
    set vy0 [snap $vy0]
    set vx1 [expr {$vx0 + $via3_size}]
    set vy1 [expr {$vy0 + $via3_size}]
    set e $via3_metal4_enclosure
    return [list \
        [shape metal4 \
            [expr {min($llx + $plate_inset, $vx0 - $e)}] [expr {min($lly + $plate_inset, $vy0 - $e)}] \
            [expr {max($urx - $plate_inset, $vx1 + $e)}] [expr {max($ury - $plate_inset, $vy1 + $e)}]] \
        [shape via3 $vx0 $vy0 $vx1 $vy1]]
}

# tracks run across the array to a spine on the left (first net) or on the
# right (second net); each spine is its net's pin
proc pantile::gen::mimarray_routing {params frame tracks} {
    variable mimarray_rules
    dict with mimarray_rules {}
    dict with frame {}
    set nets [mimarray_nets [dict get $params map]]
    set upper [lindex $nets 0]

    set left [expr {$ring ? -$drop : $plate_inset}]
    set right [expr {$array_width + ($ring ? $drop : -$plate_inset)}]
    set spine_left [expr {$x0 + $left - $metal4_space - $metal4_width}]
    set spine_right [expr {$x0 + $right + $metal4_space}]

    set shapes {}
    set pins [dict create]
    foreach net $nets {
        if {$net eq $upper} {
            set tx0 $spine_left
            set tx1 [expr {$x0 + $array_width - $plate_inset}]
            set spine $spine_left
        } else {
            set tx0 [expr {$x0 + $plate_inset}]
            set tx1 [expr {$spine_right + $metal4_width}]
            set spine $spine_right
        }
        set spans {}
        dict for {key span} $tracks {
            if {[lindex $key 0] eq $net} {
                lappend shapes [shape metal4 $tx0 {*}[linsert $span 1 $tx1]]
                lappend spans {*}$span
            }
        }
        set spans [lsort -real $spans]
        set pin [shape metal4 $spine [lindex $spans 0] [expr {$spine + $metal4_width}] [lindex $spans end]]
        lappend shapes $pin
        dict set pins $net $pin
    }
    set outline [list [expr {min(0.0, $spine_left)}] 0.0 \
        [expr {max([lindex $sheet 2], $spine_right + $metal4_width)}] [lindex $sheet 3]]
    return [dict create shapes $shapes pins $pins outline $outline]
}

# ground sheet and the shield under everything, tied along both bands
proc pantile::gen::mimarray_shield {params frame outline} {
    variable mimarray_rules
    dict with mimarray_rules {}
    set sheet [dict get $frame sheet]
    set shield [dict get $params shield]
    set shapes [list [shape metal3 {*}$sheet] [shape $shield {*}$outline]]

    set band_center [expr {$sheet_margin / 2.0 + $band_height / 2.0}]
    set tie_count [expr {max(1, int(([lindex $sheet 2] - 2 * $sheet_margin) / $via_pitch))}]
    set tie_start [expr {([lindex $sheet 2] - ($tie_count - 1) * $via_pitch) / 2.0}]
    foreach yc [list $band_center [expr {[lindex $sheet 3] - $band_center}]] {
        for {set k 0} {$k < $tie_count} {incr k} {
            # a centre half a grid step off would round the two edges apart
            set xc [snap [expr {$tie_start + $k * $via_pitch}]]
            lappend shapes {*}[mimarray_tie $shield $xc $yc]
        }
    }
    return $shapes
}

proc pantile::gen::mimarray_tie {shield xc yc} {
    variable mimarray_rules
    dict with mimarray_rules {}
    set half2 [expr {$via2_size / 2.0}]
    if {$shield eq "metal2"} {
        return [list [shape via2 [expr {$xc - $half2}] [expr {$yc - $half2}] \
            [expr {$xc + $half2}] [expr {$yc + $half2}]]]
    }

    # via1 and via2 side by side on a metal2 patch, because Magic keeps them unstacked
    set v1x0 [expr {$xc - $via1_size - $via_margin}]
    set v2x0 [expr {$xc + $via_margin}]
    set half1 [expr {$via1_size / 2.0}]
    return [list \
        [shape metal2 [expr {$v1x0 - $via_margin}] [expr {$yc - $half2 - $via_margin}] \
            [expr {$v2x0 + $via2_size + $via_margin}] [expr {$yc + $half2 + $via_margin}]] \
        [shape via1 $v1x0 [expr {$yc - $half1}] [expr {$v1x0 + $via1_size}] [expr {$yc + $half1}]] \
        [shape via2 $v2x0 [expr {$yc - $half2}] [expr {$v2x0 + $via2_size}] [expr {$yc + $half2}]]]
}

# every shape and pin of the array, in um, origin at the lower left of the metal3 sheet
proc pantile::gen::mimarray_plan {params} {
    variable mimarray_rules
    set frame [mimarray_frame $params]
    set units [mimarray_units $params $frame]
    set routing [mimarray_routing $params $frame [dict get $units tracks]]
    set outline [dict get $routing outline]
    set shield [mimarray_shield $params $frame $outline]

    set ground [dict get $params ground]
    set pins [dict get $routing pins]
    set uses [dict create]
    foreach net [dict keys $pins] {
        dict set uses $net signal
    }
    set band [expr {[dict get $mimarray_rules sheet_margin] + [dict get $mimarray_rules band_height]}]
    dict set pins $ground [shape metal3 0.0 0.0 [lindex [dict get $frame sheet] 2] $band]
    dict set uses $ground ground

    return [dict create \
        shapes [concat [dict get $units shapes] [dict get $routing shapes] $shield] \
        features [dict get $units features] \
        pins $pins \
        uses $uses \
        outline [rect {*}$outline]]
}

# metals first, then the plates and the contacts, which Magic paints over them
proc pantile::gen::mimarray_draw {cell params} {
    set plan [mimarray_plan $params]
    set saved [open_cell mimarray $cell]
    paint_plan $plan {metal1 metal2 metal3 mimcap metal4 via1 via2 via3 mimcc}
    finish_cell $saved
    return [dict get $plan pins]
}

# the caller's values over the defaults, checked
proc pantile::gen::mimarray_params {params} {
    mimarray_check [merge mimarray [mimarray_defaults] $params]
}

proc pantile::gen::mimarray {cell params} {
    cell_name mimarray $cell
    set params [mimarray_params $params]
    foreach warning [mimarray_centroid_warnings [dict get $params map]] {
        puts stderr $warning
    }
    set pins [mimarray_draw $cell $params]
    return [list $cell $pins]
}
