# plans are lists of {layer llx lly urx ury} in um; only the procs that take
# a plan or an instance need Magic

namespace eval pantile::gen {
    # layers of each kit device: its diffusion and contact, and the body tap
    # with its contact and well (none for an nfet in the substrate)
    variable device_layers [dict create \
        nfet_01v8 {diffusion ndiff contact ndc tap psd tap_contact psc well {} body ground} \
        pfet_01v8 {diffusion pdiff contact pdc tap nsd tap_contact nsc well nwell body power}]

    # licon as the kit's generator draws it, in um
    variable contact_size 0.17

    # magic divides a coordinate in um by its 0.005 um unit held in single
    # precision, which puts anything past 111848.1 um one unit out
    variable placement_limit 110000

    # features that the layout check looks for, by cell, and the cell that
    # open_cell made last
    variable features [dict create]
    variable drawing ""
}

proc pantile::gen::snap {value} {
    variable grid
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
        error "snap: '$value' is not a coordinate in um"
    }
    format %.3f [expr {round($value / $grid) * $grid}]
}

proc pantile::gen::rect {llx lly urx ury} {
    list [snap $llx] [snap $lly] [snap $urx] [snap $ury]
}

proc pantile::gen::shape {layer llx lly urx ury} {
    list $layer {*}[rect $llx $lly $urx $ury]
}

# box values with a unit suffix works under every setting of units, and prints nothing
proc pantile::gen::place_box {llx lly urx ury} {
    variable placement_limit
    set corners [lmap value [list $llx $lly $urx $ury] {snap $value}]
    foreach value $corners {
        if {abs($value) > $placement_limit} {
            error "place_box: $value um is past the $placement_limit um that Magic places exactly"
        }
    }
    box values {*}[lmap value $corners {format %sum $value}]
}

proc pantile::gen::paint_box {layer llx lly urx ury} {
    place_box $llx $lly $urx $ury
    paint $layer
}

# a new cell, drawn in um; returns the caller's units for finish_cell
proc pantile::gen::open_cell {generator cell} {
    if {[cellname list exists $cell] ne "0"} {
        error "$generator: cell $cell already exists"
    }
    set saved [units]
    units microns
    cellname create $cell
    load $cell
    variable drawing $cell
    variable features
    dict set features $cell {}
    box values 0 0 0 0
    return $saved
}

proc pantile::gen::finish_cell {saved} {
    select top cell
    select clear
    box values 0 0 0 0
    units {*}$saved
}

# shapes in plan order, or layer by layer where an order is given, then the
# pins as ports numbered in plan order
proc pantile::gen::paint_plan {plan {order {}}} {
    set shapes [dict get $plan shapes]
    if {$order eq {}} {
        foreach shape $shapes {
            paint_box {*}$shape
        }
    } else {
        foreach shape $shapes {
            if {[lindex $shape 0] ni $order} {
                error "paint_plan: layer [lindex $shape 0] is not in the paint order ([join $order {, }])"
            }
        }
        foreach layer $order {
            foreach shape $shapes {
                if {[lindex $shape 0] eq $layer} {
                    paint_box {*}$shape
                }
            }
        }
    }

    if {[dict exists $plan features]} {
        variable drawing
        variable features
        foreach feature [dict get $plan features] {
            dict lappend features $drawing $feature
        }
    }

    set index 0
    dict for {name pin} [dict get $plan pins] {
        lassign $pin layer llx lly urx ury
        place_box $llx $lly $urx $ury
        label $name center $layer
        port make [incr index]
        port class inout
        port use [dict get $plan uses $name]
    }
}

# magic prints um through a single-precision scale, a thousandth of a um off
# past 8192 um, so the box is read in internal units and scaled here
proc pantile::gen::selection_um {} {
    set saved [units]
    units internal
    set found [select bbox]
    units {*}$saved
    set unit [format %.6g [cif scale out]]
    lmap value $found {
        string trimright [string trimright [format %.6f [expr {$value * $unit}]] 0] .
    }
}

# bounding box in um of one layer's paint inside a window, or empty
proc pantile::gen::probe {layer llx lly urx ury} {
    select clear
    place_box $llx $lly $urx $ury
    select area $layer
    if {[llength [lindex [what -list] 0]] == 0} {
        select clear
        return {}
    }
    set found [selection_um]
    select clear
    return $found
}

proc pantile::gen::move_instance {instance dx dy} {
    select cell $instance
    set dx [snap $dx]
    set dy [snap $dy]
    if {$dx > 0} {move e ${dx}um}
    if {$dx < 0} {move w [snap [expr {-$dx}]]um}
    if {$dy > 0} {move n ${dy}um}
    if {$dy < 0} {move s [snap [expr {-$dy}]]um}
    select clear
}

# place a kit transistor at the box and read back what it drew: the centre of
# its diffusion, and relative to it the contact columns left to right, the
# heights of the poly contacts above and below (empty where none) and half the
# diffusion length; options go to the kit's generator, such as botc 0
proc pantile::gen::kit_device {instance device w l nf args} {
    variable device_layers
    variable contact_size
    magic::gencell sky130::sky130_fd_pr__$device $instance w [um $w] l $l nf $nf m 1 guard 0 {*}$args

    select cell $instance
    lassign [selection_um] llx lly urx ury
    select clear

    set diffusion [dict get $device_layers $device diffusion]
    set contact [dict get $device_layers $device contact]
    set found [probe $diffusion $llx $lly $urx $ury]
    if {$found eq {}} {
        error "kit_device: $instance has no $diffusion"
    }
    lassign $found dllx dlly durx dury
    set cx [expr {($dllx + $durx) / 2.0}]
    set cy [expr {($dlly + $dury) / 2.0}]

    # columns are equally spaced between the outer contacts
    set half_cut [expr {$contact_size / 2.0}]
    set strip [list [expr {$cy - 0.005}] [expr {$cy + 0.005}]]
    set found [probe $contact $llx [lindex $strip 0] $urx [lindex $strip 1]]
    if {$found eq {}} {
        error "kit_device: $instance has no $contact across the middle of its $diffusion"
    }
    lassign $found first _ last
    set pitch [expr {($last - $first - $contact_size) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set guess [expr {$first + $half_cut + $k * $pitch}]
        lassign [probe $contact [expr {$guess - 0.15}] [lindex $strip 0] \
            [expr {$guess + 0.15}] [lindex $strip 1]] left _ right
        if {$left eq "" || abs($right - $left - $contact_size) > 1e-6} {
            error "kit_device: contact column $k of $instance not found near x = [snap $guess] um"
        }
        lappend columns [expr {($left + $right) / 2.0 - $cx}]
    }

    set gates {}
    foreach window [list [list $llx $dury $urx $ury] [list $llx $lly $urx $dlly]] {
        set found [probe pc {*}$window]
        if {$found eq {}} {
            lappend gates {}
        } else {
            lappend gates [expr {([lindex $found 1] + [lindex $found 3]) / 2.0 - $cy}]
        }
    }

    return [dict create instance $instance x $cx y $cy columns $columns \
        top [lindex $gates 0] bottom [lindex $gates 1] half [expr {($durx - $dllx) / 2.0}]]
}

# features of a plan, in um in the cell's own frame: a closed tap ring (p or
# n) given by its outer box, width and contact pitch, the channel of a dummy
# finger or the body of a dummy resistor, and the box of a MIM unit with the
# shield layer under it and the shield's net
proc pantile::gen::ring_feature {type llx lly urx ury width pitch} {
    if {$type ni {p n}} {
        error "ring_feature: type '$type' is not p or n"
    }
    set box [rect $llx $lly $urx $ury]
    set width [snap $width]
    lassign $box llx lly urx ury
    if {$width <= 0 || 2 * $width >= min($urx - $llx, $ury - $lly)} {
        error "ring_feature: width $width um does not fit a ring of [expr {$urx - $llx}] x [expr {$ury - $lly}] um"
    }
    set pitch [snap $pitch]
    if {$pitch <= 0} {
        error "ring_feature: contact pitch $pitch um is not positive"
    }
    list ring $type {*}$box $width $pitch
}

proc pantile::gen::dummy_feature {kind llx lly urx ury} {
    if {$kind ni {centroid switch resistor}} {
        error "dummy_feature: kind '$kind' is not centroid, switch or resistor"
    }
    set box [rect $llx $lly $urx $ury]
    lassign $box llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        error "dummy_feature: box [join $box { }] is empty"
    }
    list dummy $kind {*}$box
}

proc pantile::gen::shield_feature {layer net llx lly urx ury} {
    if {$layer ni {metal1 metal2}} {
        error "shield_feature: layer '$layer' is not metal1 or metal2"
    }
    if {![is_identifier $net]} {
        error "shield_feature: net '$net' is not a plain identifier"
    }
    set box [rect $llx $lly $urx $ury]
    lassign $box llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        error "shield_feature: box [join $box { }] is empty"
    }
    list shield $layer $net {*}$box
}

# one feature a line, for the layout check beside the cell's GDS
proc pantile::gen::write_features {cell path} {
    variable features
    if {![dict exists $features $cell]} {
        error "write_features: no cell $cell was drawn in this session"
    }
    set channel [open $path w]
    puts $channel "# features of $cell, written by gen/draw.tcl for the layout check"
    foreach feature [dict get $features $cell] {
        puts $channel $feature
    }
    close $channel
    return [llength [dict get $features $cell]]
}
