namespace eval pantile::gen {
    variable pnparray_limits [dict create \
        spacing    {1.27 10.0} \
        ring_width {0.29 2.0} \
        pitch      {0.36 10.0}]

    # the two emitters that the kit models, and the layers and metals around
    # them, in um; the emitter gap and the well margin are those of the kit's
    # own pnp_05v5 cells, to which the models were fitted
    variable pnparray_rules [dict create \
        emitters {0.68 3.40} \
        emitter_gap 0.345 \
        contact_inset 0.085 \
        well_margin 0.18 \
        collector_gap 0.13 \
        via 0.26 \
        via_inset 0.03 \
        wire 0.32 \
        lead 0.5]
}

proc pantile::gen::pnparray_defaults {} {
    return {
        emitter 0.68
        spacing 1.27
        ring_width 0.36
        pitch 0.5
    }
}

proc pantile::gen::pnparray_check {params} {
    variable pnparray_limits
    variable pnparray_rules
    set name pnparray
    require $name [pnparray_defaults] $params

    # a value such as 0.680 names the same emitter
    set emitter [dict get $params emitter]
    set found ""
    if {[string is double -strict $emitter] && $emitter == $emitter} {
        foreach size [dict get $pnparray_rules emitters] {
            if {abs($emitter - $size) < 1e-9} {
                set found $size
            }
        }
    }
    if {$found eq ""} {
        choice $name emitter $emitter [dict get $pnparray_rules emitters]
    }

    foreach {key what} {spacing "n-well (nwell.2a)" ring_width "" pitch ""} {
        set value [dict get $params $key]
        number $name $key $value
        lassign [dict get $pnparray_limits $key] min max
        range $name $key $value $min "" um $what
        range $name $key $value "" $max um
        ongrid $name $key $value
    }

    return [dict create emitter $found spacing [um [dict get $params spacing]] \
        ring_width [um [dict get $params ring_width]] pitch [um [dict get $params pitch]]]
}

# the caller's values over the defaults, checked
proc pantile::gen::pnparray_params {params} {
    pnparray_check [merge pnparray [pnparray_defaults] $params]
}

# half sizes of one device from its emitter centre, the device pitch, and the
# centre of every device, top row first; the collector ring's outer lower left
# corner lies one lead to the right of the origin
proc pantile::gen::pnparray_frame {params} {
    variable pnparray_rules
    dict with pnparray_rules {}
    dict with params {}

    set opening [expr {$emitter / 2.0 + $emitter_gap}]
    set ring [expr {$opening + $ring_width}]
    set well [expr {$ring + $well_margin}]
    set device_pitch [expr {2 * $well + $spacing}]
    set inner [expr {$ring_width + $collector_gap + $well}]

    set centres {}
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            lappend centres [list \
                [expr {$lead + $inner + $column * $device_pitch}] \
                [expr {$inner + (2 - $row) * $device_pitch}]]
        }
    }
    set size [expr {2 * $inner + 2 * $device_pitch}]
    return [dict create \
        opening $opening \
        ring $ring \
        well $well \
        pitch $device_pitch \
        centres $centres \
        collector [list $lead 0.0 [expr {$lead + $size}] $size] \
        width [expr {2 * $lead + $size}]]
}

# emitter diffusion with its contacts and a via1 field up to a metal2 pad
proc pantile::gen::pnparray_emitter {params x y} {
    variable pnparray_rules
    dict with pnparray_rules {}
    set half [expr {[dict get $params emitter] / 2.0}]
    set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    set cuts [lmap value $box sign {1 1 -1 -1} {expr {$value + $sign * $contact_inset}}]
    set vias [lmap value $box sign {1 1 -1 -1} {expr {$value + $sign * $via_inset}}]
    set shapes {}
    foreach layer {pdiff locali metal1 metal2} {
        lappend shapes [shape $layer {*}$box]
    }
    foreach layer {pdc mcon} {
        lappend shapes [shape $layer {*}$cuts]
    }
    lappend shapes [shape via1 {*}$vias]
    return $shapes
}

# one device: the emitter, and the base tap ring of guardring with its n-well
# taken as the pnp base layer, which Magic extracts as the device
proc pantile::gen::pnparray_device {params frame x y} {
    set opening [dict get $frame opening]
    set ring [guardring_params [list type n net B \
        box [list [expr {$x - $opening}] [expr {$y - $opening}] [expr {$x + $opening}] [expr {$y + $opening}]] \
        width [dict get $params ring_width] pitch [dict get $params pitch]]]
    set plan [guardring_plan $ring]
    set shapes [lmap item [dict get $plan shapes] {
        if {[lindex $item 0] eq "nwell"} {
            lreplace $item 0 0 pnp
        } else {
            set item
        }
    }]
    lappend shapes {*}[pnparray_emitter $params $x $y]
    return [dict create shapes $shapes features [dict get $plan features] \
        well [dict get $plan outline]]
}

# metal1 bars between neighbouring base rings, along every row and column
proc pantile::gen::pnparray_bases {params frame} {
    variable pnparray_rules
    set half [expr {[dict get $pnparray_rules wire] / 2.0}]
    set reach [expr {[dict get $frame ring] - [dict get $params ring_width]}]
    set centres [dict get $frame centres]
    set shapes {}
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            lassign [lindex $centres [expr {3 * $row + $column}]] x y
            if {$column < 2} {
                set next [lindex $centres [expr {3 * $row + $column + 1}] 0]
                lappend shapes [shape metal1 [expr {$x + $reach}] [expr {$y - $half}] \
                    [expr {$next - $reach}] [expr {$y + $half}]]
            }
            if {$row < 2} {
                set below [lindex $centres [expr {3 * ($row + 1) + $column}] 1]
                lappend shapes [shape metal1 [expr {$x - $half}] [expr {$below + $reach}] \
                    [expr {$x + $half}] [expr {$y - $reach}]]
            }
        }
    }
    return $shapes
}

# metal2: E8 runs along the top and bottom rows and the left column, and down
# the right column to its middle device, which leaves the gap between the
# middle and bottom rows on the right open for E1; both leave on the right,
# B leaves on the left from the base ring of the middle left device
proc pantile::gen::pnparray_routing {params frame} {
    variable pnparray_rules
    dict with pnparray_rules {}
    set half [expr {$wire / 2.0}]
    set centres [dict get $frame centres]
    lassign [lindex $centres 0] left top
    lassign [lindex $centres 2] right
    lassign [lindex $centres 4] middle centre
    lassign [lindex $centres 6] _ bottom

    # centres snapped first, so that a half grid step cannot round the two
    # edges of a via or a wire apart
    set channel [snap [expr {$centre - [dict get $frame pitch] / 2.0}]]
    set edge [lindex [dict get $frame collector] 2]
    set end [dict get $frame width]

    set e8 [list \
        [shape metal2 [expr {$left - $half}] [expr {$top - $half}] $end [expr {$top + $half}]] \
        [shape metal2 [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]] \
        [shape metal2 [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]] \
        [shape metal2 [expr {$right - $half}] [expr {$centre - $half}] [expr {$right + $half}] [expr {$top + $half}]]]
    set e1 [list \
        [shape metal2 [expr {$middle - $half}] [expr {$channel - $half}] [expr {$middle + $half}] $centre] \
        [shape metal2 [expr {$middle - $half}] [expr {$channel - $half}] $end [expr {$channel + $half}]]]

    # via1 on the centre line of the left strip of the middle left base ring
    set strip [snap [expr {$left - [dict get $frame ring] + [dict get $params ring_width] / 2.0}]]
    set b [list \
        [shape via1 [expr {$strip - $via / 2.0}] [expr {$centre - $via / 2.0}] \
            [expr {$strip + $via / 2.0}] [expr {$centre + $via / 2.0}]] \
        [shape metal2 0.0 [expr {$centre - $half}] [expr {$strip + $half}] [expr {$centre + $half}]]]

    set pins [dict create \
        E1 [shape metal2 $edge [expr {$channel - $half}] $end [expr {$channel + $half}]] \
        E8 [shape metal2 $edge [expr {$top - $half}] $end [expr {$top + $half}]] \
        B [shape metal2 0.0 [expr {$centre - $half}] $lead [expr {$centre + $half}]]]
    return [dict create shapes [concat $e8 $e1 $b] pins $pins]
}

# every shape, pin and ring of the array in um, and the base well of each
# device; the collector ring's lower edge is at y = 0 and the B lead starts at
# x = 0
proc pantile::gen::pnparray_plan {params} {
    set frame [pnparray_frame $params]

    set shapes {}
    set features {}
    set devices {}
    foreach centre [dict get $frame centres] {
        set device [pnparray_device $params $frame {*}$centre]
        lappend shapes {*}[dict get $device shapes]
        lappend features {*}[dict get $device features]
        lappend devices [dict get $device well]
    }
    lappend shapes {*}[pnparray_bases $params $frame]

    lassign [dict get $frame collector] llx lly urx ury
    set width [dict get $params ring_width]
    set collector [guardring_plan [guardring_params [list type p net C \
        box [list [expr {$llx + $width}] [expr {$lly + $width}] [expr {$urx - $width}] [expr {$ury - $width}]] \
        width $width pitch [dict get $params pitch]]]]
    lappend shapes {*}[dict get $collector shapes]
    lappend features {*}[dict get $collector features]

    set routing [pnparray_routing $params $frame]
    lappend shapes {*}[dict get $routing shapes]
    set pins [dict merge [dict get $routing pins] [dict get $collector pins]]

    return [dict create \
        shapes $shapes \
        pins $pins \
        uses [dict create E1 signal E8 signal B signal C ground] \
        features $features \
        devices $devices \
        outline [rect 0.0 0.0 [dict get $frame width] $ury]]
}

# contacts last, because a layer painted over a contact would replace it
proc pantile::gen::pnparray_draw {cell params} {
    set plan [pnparray_plan $params]
    set saved [open_cell pnparray $cell]
    paint_plan $plan {pnp pdiff nsd psd locali metal1 metal2 pdc nsc psc mcon via1}
    finish_cell $saved
    return [dict get $plan pins]
}

proc pantile::gen::pnparray {cell params} {
    cell_name pnparray $cell
    set pins [pnparray_draw $cell [pnparray_params $params]]
    return [list $cell $pins]
}
