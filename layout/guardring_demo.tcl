if {[catch {
    source gen/pantile.tcl
    set params [pantile::gen::read_params guardring layout/guardring_demo.params]
    foreach key {w l rings} {
        if {![dict exists $params $key]} {
            error "layout/guardring_demo.params has no $key"
        }
    }
    set w [dict get $params w]
    set l [dict get $params l]
    foreach {key value min max what} [list w $w 0.42 10.0 model l $l 0.15 2.0 kit] {
        pantile::gen::number guardring_demo $key $value
        pantile::gen::range guardring_demo $key $value $min $max um $what
        pantile::gen::ongrid guardring_demo $key $value
    }

    # every ring checked before anything is drawn
    set rings [lmap ring [dict get $params rings] {pantile::gen::guardring_params $ring}]
    if {[lsort [lmap ring $rings {dict get $ring type}]] ne {n p}} {
        error "layout/guardring_demo.params must give one p ring and one n ring"
    }

    # one plan for both rings, so that the ports are numbered once
    set plan [dict create shapes {} pins {} uses {} features {}]
    foreach ring $rings {
        set part [pantile::gen::guardring_plan $ring]
        foreach key {shapes features} {
            dict lappend plan $key {*}[dict get $part $key]
        }
        foreach key {pins uses} {
            dict set plan $key [dict merge [dict get $plan $key] [dict get $part $key]]
        }
    }

    # a kit device in the middle of each ring, its body on the ring; the pins
    # sit on the kit's own metal1 over the contacts
    set saved [pantile::gen::open_cell guardring_demo guardring_demo]
    set half 0.085
    set gate_bar 0.46
    set gate_pad 0.23
    foreach ring $rings {
        if {[dict get $ring type] eq "p"} {
            set device nfet_01v8
            set suffix N
        } else {
            set device pfet_01v8
            set suffix P
        }
        lassign [dict get $ring box] llx lly urx ury
        pantile::gen::place_box $llx $lly $llx $lly
        set placed [pantile::gen::kit_device x$device $device $w $l 1]
        set x [expr {($llx + $urx) / 2.0}]
        set y [expr {($lly + $ury) / 2.0}]
        pantile::gen::move_instance x$device [expr {$x - [dict get $placed x]}] \
            [expr {$y - [dict get $placed y]}]

        # the kit's metal1 on a poly contact is under the 0.083 um2 minimum
        # area, so each gets a bar as tall as the pad
        set gates {}
        foreach end {top bottom} {
            set gy [expr {$y + [dict get $placed $end]}]
            lappend gates [pantile::gen::shape metal1 [expr {$x - $gate_bar / 2.0}] \
                [expr {$gy - $gate_pad / 2.0}] [expr {$x + $gate_bar / 2.0}] [expr {$gy + $gate_pad / 2.0}]]
        }
        dict lappend plan shapes {*}$gates

        lassign [dict get $placed columns] drain source
        foreach {name pin} [list \
                D$suffix [pantile::gen::shape metal1 [expr {$x + $drain - $half}] [expr {$y - $half}] \
                    [expr {$x + $drain + $half}] [expr {$y + $half}]] \
                G$suffix [lindex $gates 0] \
                S$suffix [pantile::gen::shape metal1 [expr {$x + $source - $half}] [expr {$y - $half}] \
                    [expr {$x + $source + $half}] [expr {$y + $half}]]] {
            dict lappend plan shapes $pin
            dict set plan pins $name $pin
            dict set plan uses $name signal
        }
    }
    pantile::gen::paint_plan $plan
    pantile::gen::finish_cell $saved

    puts "guardring_demo: [join [lmap {name pin} [dict get $plan pins] {list $name {*}$pin}] {; }]"
    file mkdir build/gds
    gds write build/gds/guardring_demo.gds
    pantile::gen::write_features guardring_demo build/gds/guardring_demo.features
} message]} {
    puts stderr "guardring_demo: $message"
    exit 1
}
quit -noprompt
