namespace eval pantile::gen {
    variable guardring_limits [dict create \
        width {0.29 5.0} \
        pitch {0.36 10.0} \
        opening {0.5 1000.0}]

    # licon and mcon as single cuts, and the n-well margin around an n tap, in um
    variable guardring_rules [dict create \
        cut 0.17 \
        cut_space 0.19 \
        nwell_margin 0.18]
}

proc pantile::gen::guardring_defaults {} {
    return {
        type p
        box {0.0 0.0 2.0 2.0}
        width 0.29
        pitch 0.5
        net VSS
    }
}

proc pantile::gen::guardring_check {params} {
    variable guardring_limits
    set name guardring
    require $name [guardring_defaults] $params

    set type [choice $name type [dict get $params type] {p n}]

    set box [dict get $params box]
    if {[catch {llength $box} count] || $count != 4} {
        error "$name: box = '$box' is not four coordinates llx lly urx ury in um"
    }
    foreach key {llx lly urx ury} value $box {
        number $name box.$key $value
        range $name box.$key $value -1e5 1e5 um
        ongrid $name box.$key $value
    }
    lassign $box llx lly urx ury
    range $name "box width" [um [expr {$urx - $llx}]] {*}[dict get $guardring_limits opening] um
    range $name "box height" [um [expr {$ury - $lly}]] {*}[dict get $guardring_limits opening] um

    foreach key {width pitch} {
        set value [dict get $params $key]
        number $name $key $value
        range $name $key $value {*}[dict get $guardring_limits $key] um
        ongrid $name $key $value
    }

    set net [dict get $params net]
    if {![is_identifier $net]} {
        error "$name: net = '$net' is not a plain identifier"
    }

    return [dict create type $type box [lmap value $box {um $value}] \
        width [um [dict get $params width]] pitch [um [dict get $params pitch]] net $net]
}

# the caller's values over the defaults, checked
proc pantile::gen::guardring_params {params} {
    guardring_check [merge guardring [guardring_defaults] $params]
}

# cut centres along a strip, centred, one pitch apart, none closer than a cut
# space to either end
proc pantile::gen::guardring_cuts {from to pitch} {
    variable guardring_rules
    variable grid
    dict with guardring_rules {}

    # counted in grid steps, so that every centre is on the grid and neighbours
    # are exactly one pitch apart. Snapping each centre alone can pull two
    # neighbours a step closer, 0.355 um apart on the smallest pitch.
    set from [expr {round($from / $grid)}]
    set to [expr {round($to / $grid)}]
    set pitch [expr {round($pitch / $grid)}]
    set margin [expr {round(($cut_space + $cut / 2.0) / $grid)}]
    set span [expr {$to - $from - 2 * $margin}]
    if {$span < 0} {
        return {}
    }
    set count [expr {$span / $pitch + 1}]
    set first [expr {$from + $margin + ($span - ($count - 1) * $pitch) / 2}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [um [expr {($first + $k * $pitch) * $grid}]]
    }
    return $centres
}

# centre line of a strip, rounded down to the grid
proc pantile::gen::guardring_middle {from to} {
    variable grid
    um [expr {(round($from / $grid) + round($to / $grid)) / 2 * $grid}]
}

# a ring of tap, li and metal1 outside the box, with a licon and an mcon at
# every contact; the side strips leave their ends to the top and bottom ones
proc pantile::gen::guardring_plan {params} {
    variable guardring_rules
    variable device_layers
    dict with guardring_rules {}

    # other generators plan their rings here, so the values are checked again
    set params [guardring_check $params]
    set device [expr {[dict get $params type] eq "p" ? "nfet_01v8" : "pfet_01v8"}]
    set layers [dict get $device_layers $device]
    set tap [dict get $layers tap]
    set contact [dict get $layers tap_contact]
    lassign [dict get $params box] llx lly urx ury
    set width [dict get $params width]
    set pitch [dict get $params pitch]
    set x0 [expr {$llx - $width}]
    set y0 [expr {$lly - $width}]
    set x1 [expr {$urx + $width}]
    set y1 [expr {$ury + $width}]
    set half [expr {$cut / 2.0}]

    set shapes {}
    set bottom [list $x0 $y0 $x1 $lly]
    foreach strip [list $bottom [list $x0 $ury $x1 $y1] [list $x0 $lly $llx $ury] [list $urx $lly $x1 $ury]] {
        foreach layer [list $tap locali metal1] {
            lappend shapes [shape $layer {*}$strip]
        }
    }

    set cuts {}
    set xm [guardring_middle $x0 $llx]
    set xn [guardring_middle $urx $x1]
    set ym [guardring_middle $y0 $lly]
    set yn [guardring_middle $ury $y1]
    foreach x [guardring_cuts $x0 $x1 $pitch] {
        lappend cuts [list $x $ym] [list $x $yn]
    }
    foreach y [guardring_cuts $lly $ury $pitch] {
        lappend cuts [list $xm $y] [list $xn $y]
    }
    foreach centre $cuts {
        lassign $centre x y
        foreach layer [list $contact mcon] {
            lappend shapes [shape $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]
        }
    }

    set outline [rect $x0 $y0 $x1 $y1]
    if {[dict get $layers well] ne {}} {
        set outline [rect [expr {$x0 - $nwell_margin}] [expr {$y0 - $nwell_margin}] \
            [expr {$x1 + $nwell_margin}] [expr {$y1 + $nwell_margin}]]
        lappend shapes [shape [dict get $layers well] {*}$outline]
    }

    set net [dict get $params net]
    return [dict create \
        shapes $shapes \
        pins [dict create $net [shape metal1 {*}$bottom]] \
        uses [dict create $net [dict get $layers body]] \
        features [list [ring_feature [dict get $params type] $x0 $y0 $x1 $y1 $width $pitch]] \
        outline $outline \
        contacts [llength $cuts]]
}

proc pantile::gen::guardring_draw {cell params} {
    set plan [guardring_plan $params]
    set saved [open_cell guardring $cell]
    paint_plan $plan
    finish_cell $saved
    return [dict get $plan pins]
}

proc pantile::gen::guardring {cell params} {
    cell_name guardring $cell
    set pins [guardring_draw $cell [guardring_params $params]]
    return [list $cell $pins]
}
