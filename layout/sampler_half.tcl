if {[catch {
    source gen/pantile.tcl
    namespace eval half {
        variable devices
        variable placed [dict create]
        variable requests [dict create]
        variable shapes {}
    }

    set params [pantile::gen::read_params sampler_half layout/sampler_half.params]
    # at the model's 0.42 um the dummies are as wide as the switch, and the
    # HOLD riser then comes within 0.14 um of the switch's metal1
    foreach {key min max} {switch_w 0.45 10.0 cb_side 2.0 30.0 cw_side 2.0 30.0} {
        if {![dict exists $params $key]} {
            error "layout/sampler_half.params has no $key"
        }
        set value [dict get $params $key]
        pantile::gen::number sampler_half $key $value
        pantile::gen::range sampler_half $key $value $min $max um
        pantile::gen::ongrid sampler_half $key $value
    }
    set switch_w [dict get $params switch_w]
    set dummy_w [pantile::gen::switch_dummy_width nfet_01v8 $switch_w]

    # subcells from the generators
    set switch_params [list w $switch_w dummy_w $dummy_w]
    lassign [pantile::gen::switch sampler_half_ms $switch_params] _ ms_pins
    lassign [pantile::gen::switch sampler_half_mc $switch_params] _ mc_pins
    foreach {cell side net} [list sampler_half_cb [dict get $params cb_side] T \
            sampler_half_cw [dict get $params cw_side] NW] {
        lassign [pantile::gen::mimarray $cell [list w $side l $side rows 1 columns 1 \
            map [list [list $net]] dummies 0 ground BP shield metal2]] _ pins
        set mim_pins($cell) $pins
        load $cell
        select top cell
        set own($cell) [pantile::gen::selection_um]
        select clear
    }

    proc half::box {layer llx lly urx ury} {
        variable shapes
        lappend shapes [pantile::gen::shape $layer $llx $lly $urx $ury]
    }

    proc half::square {layer x y size} {
        set half [expr {$size / 2.0}]
        box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # via1 as 0.26 x 0.32, so that metal1 and metal2 overlap the cut by
    # 0.085 um on two opposite sides
    proc half::via1 {x y {across 0}} {
        if {$across} {
            box via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            box via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }

    proc half::place_cell {cell instance x y {flip 0}} {
        pantile::gen::place_box $x $y $x $y
        getcell $cell
        identify $instance
        if {$flip} {
            sideways
        }
        select cell $instance
        lassign [pantile::gen::selection_um] llx lly urx ury
        select clear
        pantile::gen::move_instance $instance [expr {$x - $llx}] [expr {$y - $lly}]
        return [list $x $y [expr {$x + $urx - $llx}] [expr {$y + $ury - $lly}]]
    }

    # a box of a subcell in the top cell's frame, the subcell placed with its
    # own box at llx lly and turned left for right when flip is set
    proc half::moved {own llx lly flip x0 y0 x1 y1} {
        lassign $own own_llx own_lly own_urx
        if {$flip} {
            lassign [list [expr {$llx + $own_urx - $x1}] [expr {$llx + $own_urx - $x0}]] x0 x1
        } else {
            lassign [list [expr {$llx + $x0 - $own_llx}] [expr {$llx + $x1 - $own_llx}]] x0 x1
        }
        list $x0 [expr {$lly + $y0 - $own_lly}] $x1 [expr {$lly + $y1 - $own_lly}]
    }

    proc half::moved_features {cell own llx lly flip} {
        set moved {}
        foreach feature [dict get $pantile::gen::features $cell] {
            set at [expr {[lindex $feature 0] eq "shield" ? 3 : 2}]
            set box [moved $own $llx $lly $flip {*}[lrange $feature $at [expr {$at + 3}]]]
            lappend moved [lreplace $feature $at [expr {$at + 3}] {*}[lmap value $box {pantile::gen::snap $value}]]
        }
        return $moved
    }

    # kit transistors in a row, diffusions bottom-aligned; returns the x after
    # the last one and keeps each device's terminals
    proc half::row {names x bottom gap} {
        variable devices
        variable placed
        foreach name $names {
            lassign [dict get $devices $name] type w l
            pantile::gen::place_box 0 0 0 0
            set drawn [pantile::gen::kit_device x$name ${type}_01v8 $w $l 1 botc 0]
            select cell x$name
            lassign [pantile::gen::selection_um] llx lly urx ury
            select clear
            set dx [expr {$x - $llx}]
            set dy [expr {$bottom - ([dict get $drawn y] - $w / 2.0)}]
            pantile::gen::move_instance x$name $dx $dy
            set cx [expr {[dict get $drawn x] + $dx}]
            set cy [expr {[dict get $drawn y] + $dy}]
            lassign [dict get $drawn columns] left right
            dict set placed $name [dict create \
                left [expr {$cx + $left}] right [expr {$cx + $right}] gate $cx \
                bottom [expr {$cy - $w / 2.0}] top [expr {$cy + [dict get $drawn top]}]]
            set x [expr {$urx + $dx + $gap}]
        }
        return $x
    }

    # move a placed row up by dy
    proc half::lift {names dy} {
        variable placed
        foreach name $names {
            pantile::gen::move_instance x$name 0 $dy
            foreach key {bottom top} {
                dict set placed $name $key [expr {[dict get $placed $name $key] + $dy}]
            }
        }
    }

    # a terminal of a device that the bus router joins to its net's track
    proc half::request {bus net x kind device} {
        variable requests
        dict lappend requests $bus [list $net $x $kind $device]
    }

    # name {type w l left gate right}: drain and source are interchangeable,
    # so each device's terminals are listed in the order that lets the
    # neighbours in its row share a net
    set half::devices [dict create \
        MBI {nfet 0.42 0.5 IN G BP} MXT {nfet 0.84 0.15 BP TRACK NX} MXE {nfet 0.84 0.15 NX XEN N} \
        MXC {nfet 0.84 0.15 N VDD X} MGT {nfet 0.84 0.15 BP HOLD M} MGC {nfet 1.26 0.15 M VDD G} \
        MBH {nfet 0.5 0.15 VSS HOLD BP} MBG {nfet 1.68 0.15 BP BPG VSS} \
        MGPA {nfet 0.84 0.15 VDD TRACK PM} MGPB {nfet 0.84 0.15 PM TRACK M} \
        MPC {pfet 0.42 0.5 T G VDD} MW1 {pfet 0.84 0.15 VDD G NW} MW2 {pfet 1.0 0.15 NW VREF T} \
        MX1 {pfet 0.42 0.15 T G X} MXP {pfet 0.42 0.15 X XEN VDD} MPT {pfet 0.84 0.15 G X T}]
    set rows {
        bp {MBI MXT MXE MXC MGT MGC}
        vss {MBH MBG MGPA MGPB}
        nw {MPC MW1 MW2 MX1 MXP MPT}
    }

    set saved [pantile::gen::open_cell sampler_half sampler_half]
    set plan [dict create shapes {} pins {} uses {}]

    set tap 0.29
    set pitch 0.36
    set gap 0.6
    set track_w 0.3
    # tracks that cross the channel on metal4 need the wider pitch, because
    # a via3 pad is wider than the metal4 line beside it
    set track_pitches {bp 0.44 vss 0.64 nw 0.64}
    set trunk_w 0.36
    set trunk_pitch 0.66

    # heights of a region: its ring, the source and drain tracks, the row, the
    # gate tracks; the gate pad of the tallest device sets the row's height
    proc half::heights {region bottom} {
        upvar capacity capacity rows rows tap tap track_pitches track_pitches
        set track_pitch [dict get $track_pitches $region]
        set row_y [expr {$bottom + $tap + 0.25 + $track_pitch * [dict get $capacity $region.sd] + 0.25}]
        set tallest 0
        foreach name [dict get $rows $region] {
            set tallest [expr {max($tallest, [lindex [dict get $half::devices $name] 1])}]
        }
        set gate_bottom [expr {$row_y + $tallest + 0.75}]
        set top [expr {$gate_bottom + $track_pitch * [dict get $capacity $region.gate] + 0.1}]
        return [list $row_y $gate_bottom $top]
    }

    # rows first at a height of their own, so that the tracks can be counted
    # from the columns alone; each row is lifted into place afterwards
    set parked 200.0
    set ms_box [half::place_cell sampler_half_ms xms 0 0]
    set cell_w [expr {[lindex $ms_box 2] - [lindex $ms_box 0]}]
    set cell_h [expr {[lindex $ms_box 3] - [lindex $ms_box 1]}]
    set region_bottom [expr {$cell_h - $tap}]
    set bp_end [half::row [dict get $rows bp] 1.0 $parked $gap]
    set bp_right [expr {max($bp_end - $gap + 0.6, $cell_w - $tap) + $tap}]
    set dx0 -1.38
    set dx1 [expr {$bp_right + 1.38}]

    # the channel of trunks, then the copy with the VSS row over it, and the
    # pfet row over that
    set trunk_nets {T NW BP M X G HOLD TRACK XEN VDD}
    # the channel starts past the deep n-well's ring and past the two
    # capacitors that sit over it
    set mim_right [expr {$dx0 - 0.4 + 0.5}]
    foreach cell {sampler_half_cb sampler_half_cw} {
        set mim_right [expr {$mim_right + [lindex $own($cell) 2] - [lindex $own($cell) 0]}]
    }
    set x [expr {max($dx1 + 0.4 + 0.6, $mim_right + 1.0) + $trunk_w / 2.0}]
    foreach net $trunk_nets {
        set trunk($net) $x
        set x [expr {$x + $trunk_pitch}]
    }
    set channel_right [expr {$x - $trunk_pitch + $trunk_w / 2.0}]
    set mc_x [expr {$channel_right + 1.4}]
    set mc_box [half::place_cell sampler_half_mc xmc $mc_x 0 1]
    set vss_end [half::row [dict get $rows vss] [expr {$mc_x + 1.0}] $parked $gap]
    set vss_right [expr {max($vss_end - $gap + 0.6, [lindex $mc_box 2] - $tap) + $tap}]
    set nw_end [half::row [dict get $rows nw] [expr {$mc_x + 1.0}] $parked 0.35]

    # points that a track must reach besides its devices: the VSS ring's tie,
    # and the risers from the switch's drain, gate and dummy gate bars
    lassign [lrange [dict get $ms_pins D] 1 end] d_x0 d_y0 d_x1 d_y1
    lassign [lrange [dict get $ms_pins G] 1 end] g_x0 g_y0 g_x1 g_y1
    lassign [lrange [dict get $ms_pins GD] 1 end] gd_x0 gd_y0 gd_x1 gd_y1
    set riser(IN) [list [expr {$d_x0 + 0.3}] [expr {($d_y0 + $d_y1) / 2.0}] {}]
    set riser(G) [list [expr {$g_x1 - 0.13}] [expr {$g_y1 - 0.13}] G]
    set riser(HOLD) [list [expr {$g_x1 + 0.52}] [expr {($gd_y0 + $gd_y1) / 2.0}] GD]
    set ties [dict create \
        vss.sd [list [list VSS [expr {$mc_x + $tap / 2.0}]]] \
        bp.sd [list [list IN [lindex $riser(IN) 0]] [list G [lindex $riser(G) 0]]] \
        bp.gate [list [list HOLD [lindex $riser(HOLD) 0]]]]

    # terminals of the rows, by column; neighbours that share a net are
    # joined under the row on metal1, and such a pair needs a track only when
    # its net goes further
    set joined {}
    dict for {region names} $rows {
        set previous {}
        foreach name $names {
            lassign [dict get $half::devices $name] type w l left gate right
            set device [dict get $half::placed $name]
            if {$previous ne "" && [lindex [dict get $half::devices $previous] end] eq $left} {
                lappend joined [list $previous $name]
            } else {
                half::request $region.sd $left [dict get $device left] down $name
            }
            half::request $region.sd $right [dict get $device right] down $name
            half::request $region.gate $gate [dict get $device gate] up $name
            set previous $name
        }
    }
    dict for {bus entries} $half::requests {
        set kept {}
        foreach entry $entries {
            set net [lindex $entry 0]
            set others [llength [lsearch -all -index 0 $entries $net]]
            set wanted [expr {$others > 1 || [info exists trunk($net)] || [string match *.gate $bus]}]
            if {[dict exists $ties $bus]} {
                foreach tie [dict get $ties $bus] {
                    if {[lindex $tie 0] eq $net} {
                        set wanted 1
                    }
                }
            }
            if {$wanted} {
                lappend kept $entry
            }
        }
        dict set half::requests $bus $kept
    }

    # tracks: greedy over the spans of each bus's nets, each trunked net
    # reaching over to its trunk; tracks from the right cross the channel on
    # metal4, clear of the metal2 tracks from the left
    set assigned [dict create]
    foreach bus {bp.sd bp.gate vss.sd vss.gate nw.sd nw.gate} {
        set entries [dict get $half::requests $bus]
        lassign [split $bus .] region side
        set from_right [expr {$region ne "bp"}]
        set spans [dict create]
        set points $entries
        if {[dict exists $ties $bus]} {
            lappend points {*}[dict get $ties $bus]
        }
        foreach point $points {
            lassign $point net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        dict for {net span} $spans {
            lassign $span low high
            if {[info exists trunk($net)]} {
                set reach [expr {$from_right ? $channel_right + 0.5 : $trunk($net)}]
                set low [expr {min($low, $reach)}]
                set high [expr {max($high, $reach)}]
            }
            dict set spans $net [list [expr {$low - 0.2}] [expr {$high + 0.2}]]
        }
        set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
        set track_pitch [dict get $track_pitches $region]
        set ends {}
        foreach item $order {
            set net [lindex $item 0]
            lassign [dict get $spans $net] low high
            set index 0
            while {$index < [llength $ends] && [lindex $ends $index] + $track_pitch - $track_w > $low} {
                incr index
            }
            if {$index == [llength $ends]} {
                lappend ends $high
            } else {
                lset ends $index $high
            }
            dict set assigned $bus $net [list $index $low $high]
        }
        dict set capacity $bus [llength $ends]
    }

    # heights of the regions from the counted tracks, and the rows lifted
    lassign [half::heights bp $region_bottom] row_y(bp) gate_bottom(bp) top(bp)
    lassign [half::heights vss $region_bottom] row_y(vss) gate_bottom(vss) top(vss)
    set nw_bottom [expr {$top(vss) + $tap + 0.8}]
    lassign [half::heights nw $nw_bottom] row_y(nw) gate_bottom(nw) top(nw)
    dict for {region names} $rows {
        half::lift $names [expr {$row_y($region) - $parked}]
    }
    set dy0 -1.38
    set dy1 [expr {$top(bp) + $tap + 1.38}]

    foreach pair $joined {
        lassign $pair first second
        set x0 [dict get $half::placed $first right]
        set x1 [dict get $half::placed $second left]
        set bottom [dict get $half::placed $first bottom]
        half::box metal1 [expr {$x0 - 0.115}] [expr {$bottom - 0.45}] [expr {$x1 + 0.115}] [expr {$bottom - 0.22}]
        foreach x [list $x0 $x1] {
            half::box metal1 [expr {$x - 0.115}] [expr {$bottom - 0.45}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        }
    }

    # the tracks drawn
    set bus_tracks [dict create]
    dict for {bus nets} $assigned {
        lassign [split $bus .] region side
        set from_right [expr {$region ne "bp"}]
        set track_pitch [dict get $track_pitches $region]
        dict for {net placement} $nets {
            lassign $placement index low high
            if {$side eq "sd"} {
                set y [expr {$row_y($region) - 0.25 - $track_w / 2.0 - $track_pitch * $index}]
            } else {
                set y [expr {$gate_bottom($region) + $track_w / 2.0 + $track_pitch * $index}]
            }
            dict set bus_tracks $bus $net [list $y $low $high]
            half::box metal2 $low [expr {$y - $track_w / 2.0}] $high [expr {$y + $track_w / 2.0}]
            if {[info exists trunk($net)]} {
                if {$from_right} {
                    set stack [expr {$channel_right + 0.5 + 0.7 * ($index % 2)}]
                    half::square via2 $stack $y 0.28
                    half::box metal3 [expr {$stack - 0.2}] [expr {$y - 0.3}] [expr {$stack + 0.2}] [expr {$y + 0.3}]
                    half::square via3 $stack $y 0.32
                    half::square metal4 $stack $y 0.34
                    half::box metal4 [expr {$trunk($net) - 0.17}] [expr {$y - 0.15}] [expr {$stack + 0.17}] [expr {$y + 0.15}]
                    half::square via3 $trunk($net) $y 0.32
                    half::square metal4 $trunk($net) $y 0.34
                } else {
                    half::square via2 $trunk($net) $y 0.28
                }
                lappend trunk_stops($net) $y
            }
        }
    }

    # stubs from each terminal to its track
    dict for {bus entries} $half::requests {
        foreach entry $entries {
            lassign $entry net x kind name
            lassign [dict get $bus_tracks $bus $net] y
            set from [dict get $half::placed $name [expr {$kind eq "down" ? "bottom" : "top"}]]
            if {$kind eq "down"} {
                half::box metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$from + 0.1}]
            } else {
                half::box metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            half::via1 $x $y 1
        }
    }

    # tap rings of the rows; the lower sides of BP and VSS lie on the top
    # sides of the switches below, whose contacts they keep
    set ring_boxes [list \
        BP p [list $tap $cell_h [expr {$bp_right - $tap}] $top(bp)] $cell_w \
        VSS p [list [expr {$mc_x + $tap}] $cell_h [expr {$vss_right - $tap}] $top(vss)] [lindex $mc_box 2] \
        NW n [list [expr {$mc_x + $tap}] [expr {$nw_bottom + $tap}] [expr {$nw_end - 0.35 + 0.6}] $top(nw)] -1e9]
    foreach {net type box shared} $ring_boxes {
        set ring [pantile::gen::guardring_plan [pantile::gen::guardring_params \
            [dict create type $type box $box width $tap pitch $pitch net $net]]]
        dict lappend plan features {*}[dict get $ring features]
        # the lower side keeps the contacts of the switch's top side under it
        # and starts its own one pitch past the switch's last
        set last [expr {$shared - $cell_w + [lindex [pantile::gen::guardring_cuts 0 $cell_w $pitch] end]}]
        foreach shape [dict get $ring shapes] {
            lassign $shape layer llx lly urx ury
            if {$layer in {psc nsc mcon} && $ury <= $cell_h && ($llx + $urx) / 2.0 < $last + $pitch - 0.001} {
                continue
            }
            half::box {*}$shape
        }
        set ring_left($net) [expr {[lindex $box 0] - $tap / 2.0}]
        set ring_right($net) [expr {[lindex $box 2] + $tap / 2.0}]
        set ring_outline($net) [dict get $ring outline]
    }
    lassign $ring_outline(NW) x0 y0 x1 y1
    half::box nwell $x0 $y0 $x1 $y1

    # each ring joins its own track where the track crosses the ring's side
    # towards the channel
    foreach {net bus x} [list BP bp.sd $ring_right(BP) VSS vss.sd $ring_left(VSS) NW nw.sd $ring_left(NW)] {
        if {![dict exists $bus_tracks $bus $net]} {
            error "no $net track in $bus to tie its ring to"
        }
        half::via1 $x [lindex [dict get $bus_tracks $bus $net] 0] 1
    }

    # deep n-well over the switch and the BP row, with its n-well ring and a
    # VDD tap in the middle of that ring; the tap ring's own n-well would fill
    # the deep n-well, so only the band is drawn
    half::box dnwell $dx0 $dy0 $dx1 $dy1
    foreach {llx lly urx ury} [list \
            [expr {$dx0 - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy0 + 1.03}] \
            [expr {$dx0 - 0.4}] [expr {$dy1 - 1.03}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}] \
            [expr {$dx0 - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx0 + 1.03}] [expr {$dy1 + 0.4}] \
            [expr {$dx1 - 1.03}] [expr {$dy0 - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]] {
        half::box nwell $llx $lly $urx $ury
    }
    set vdd_ring [pantile::gen::guardring_plan [pantile::gen::guardring_params [dict create type n \
        box [list [expr {$dx0 + 0.46}] [expr {$dy0 + 0.46}] [expr {$dx1 - 0.46}] [expr {$dy1 - 0.46}]] \
        width $tap pitch $pitch net VDD]]]
    dict lappend plan features {*}[dict get $vdd_ring features]
    foreach shape [dict get $vdd_ring shapes] {
        if {[lindex $shape 0] ne "nwell"} {
            half::box {*}$shape
        }
    }
    half::via1 [expr {$dx1 - 0.46 + $tap / 2.0}] [lindex [dict get $bus_tracks bp.gate VDD] 0] 1

    # pins of the switch: IN, G and HOLD rise on metal3, over the switch's own
    # metal2, to their tracks over it; the two outputs meet on the bar
    # between the switches
    foreach {net bus} {IN bp.sd G bp.sd HOLD bp.gate} {
        lassign $riser($net) x y bar
        if {$bar ne ""} {
            half::via1 $x $y 1
            half::box metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        }
        half::square via2 $x $y 0.28
        set track_y [lindex [dict get $bus_tracks $bus $net] 0]
        half::box metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$track_y + 0.2}]
        half::square via2 $x $track_y 0.28
    }
    set mirror [expr {$mc_x + $cell_w}]
    lassign [lrange [dict get $ms_pins S] 1 end] s_x0 s_y0 s_x1 s_y1
    half::box metal2 $s_x1 $s_y0 [expr {$mirror - $s_x1}] $s_y1
    dict set plan pins OUT [pantile::gen::shape metal2 [expr {$cell_w + 0.2}] $s_y0 [expr {$cell_w + 0.7}] $s_y1]

    # the copy's gate and dummy gates on its ring, which is VSS
    half::box metal1 [expr {$mirror - $g_x1}] $g_y1 [expr {$mirror - $g_x1 + 0.3}] $gd_y0
    half::box metal1 [expr {$mc_x + 0.2}] $gd_y0 [expr {$mirror - $gd_x1 + 0.05}] $gd_y1
    dict set plan pins INX [pantile::gen::shape metal2 [expr {$mirror - $d_x1}] $d_y0 [expr {$mirror - $d_x1 + 1.0}] $d_y1]

    # both capacitors over the deep n-well, turned so that their pins face the
    # channel; the bootstrap capacitor is the taller, so its pin passes over
    # the well capacitor
    set mim_y [expr {$dy1 + 0.4 + 0.5}]
    set cb_box [half::place_cell sampler_half_cb xcb [expr {$dx0 - 0.4}] $mim_y 1]
    set cw_box [half::place_cell sampler_half_cw xcw [expr {[lindex $cb_box 2] + 0.5}] $mim_y 1]
    if {[lindex $cw_box 3] + 0.6 > [lindex $cb_box 1] + [lindex [dict get $mim_pins(sampler_half_cb) T] 2]} {
        error "cw_side = [dict get $params cw_side] um makes the well capacitor reach up to the pin of the\
            bootstrap capacitor (cb_side = [dict get $params cb_side] um), which must pass over it"
    }
    foreach {cell box} [list sampler_half_cb $cb_box sampler_half_cw $cw_box] {
        dict for {net pin} $mim_pins($cell) {
            lassign [half::moved $own($cell) {*}[lrange $box 0 1] 1 {*}[lrange $pin 1 end]] px0 py0 px1 py1
            set layer [lindex $pin 0]
            if {$layer eq "metal4"} {
                set y [expr {($py0 + $py1) / 2.0}]
                set far $px0
                half::box metal4 [expr {min($far, $trunk($net)) - 0.17}] [expr {$y - 0.2}] \
                    [expr {max($far, $trunk($net)) + 0.17}] [expr {$y + 0.2}]
                half::square via3 $trunk($net) $y 0.32
            } else {
                set y [expr {$py0 - 0.6}]
                set xm [expr {$px1 - 0.7}]
                half::box metal3 [expr {$xm - 0.2}] [expr {$y - 0.2}] [expr {$xm + 0.2}] [expr {$py0 + 0.5}]
                half::box metal2 [expr {min($xm, $trunk($net)) - 0.2}] [expr {$y - 0.15}] \
                    [expr {max($xm, $trunk($net)) + 0.2}] [expr {$y + 0.15}]
                half::square via2 $xm $y 0.28
                half::square via2 $trunk($net) $y 0.28
            }
            lappend trunk_stops($net) $y
        }
    }

    # the trunks themselves, from their lowest to their highest stop
    foreach net $trunk_nets {
        set stops [lsort -real $trunk_stops($net)]
        set x $trunk($net)
        set low [expr {[lindex $stops 0] - 0.2}]
        set high [expr {max([lindex $stops end] + 0.2, $low + 0.8)}]
        half::box metal3 [expr {$x - $trunk_w / 2.0}] $low [expr {$x + $trunk_w / 2.0}] $high
    }

    # ports on the trunks, or on the one track of a net without a trunk
    lassign $riser(IN) x y
    dict set plan pins IN [pantile::gen::shape metal3 [expr {$x - 0.17}] [expr {$y + 0.2}] [expr {$x + 0.17}] [expr {$y + 0.6}]]
    foreach net {VDD TRACK HOLD XEN} {
        set x $trunk($net)
        set y [lindex [lsort -real $trunk_stops($net)] 0]
        dict set plan pins $net [pantile::gen::shape metal3 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}]]
    }
    foreach {net bus} {VSS vss.sd BPG vss.gate VREF nw.gate} {
        lassign [dict get $bus_tracks $bus $net] y low high
        dict set plan pins $net [pantile::gen::shape metal2 $low [expr {$y - 0.15}] [expr {$low + 0.5}] [expr {$y + 0.15}]]
    }
    set ordered [dict create]
    foreach net {VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF} {
        dict set ordered $net [dict get $plan pins $net]
        dict set plan uses $net [expr {$net eq "VDD" ? "power" : $net eq "VSS" ? "ground" : "signal"}]
    }
    dict set plan pins $ordered
    # the features of the subcells, for the layout check, and a label on BP,
    # whose shields the check follows to it
    set switch_own [list 0 0 $cell_w $cell_h]
    dict lappend plan features {*}[half::moved_features sampler_half_ms $switch_own 0 0 0] \
        {*}[half::moved_features sampler_half_mc $switch_own $mc_x 0 1]
    foreach {cell box} [list sampler_half_cb $cb_box sampler_half_cw $cw_box] {
        dict lappend plan features {*}[half::moved_features $cell $own($cell) {*}[lrange $box 0 1] 1]
    }
    dict set plan shapes $half::shapes
    pantile::gen::paint_plan $plan {dnwell nwell psd nsd locali metal1 metal2 metal3 metal4 psc nsc mcon via1 via2 via3}
    set y [lindex [lsort -real $trunk_stops(BP)] 0]
    pantile::gen::place_box [expr {$trunk(BP) - 0.18}] [expr {$y - 0.2}] [expr {$trunk(BP) + 0.18}] [expr {$y + 0.2}]
    label BP center metal3

    pantile::gen::finish_cell $saved
    load sampler_half
    select top cell
    puts "sampler_half: bbox [pantile::gen::selection_um]"
    file mkdir build/gds
    gds write build/gds/sampler_half.gds
    pantile::gen::write_features sampler_half build/gds/sampler_half.features
} message]} {
    puts stderr "sampler_half: $message"
    exit 1
}
quit -noprompt
