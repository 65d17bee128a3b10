if {[catch {
    source gen/pantile.tcl
    namespace eval half {
        variable devices
        variable placed [dict create]
        variable requests [dict create]
        variable shapes {}
    }

    set params [pantile::gen::read_params sampler_half layout/sampler_half.params]
    foreach {key min max} {switch_w 0.42 10.0 cb_side 2.0 30.0 cw_side 2.0 30.0} {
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

    # a terminal that the bus router joins to its net's track
    proc half::request {bus net x kind {from 0}} {
        variable requests
        dict lappend requests $bus [list $net $x $kind $from]
    }

    # name {type w l drain gate source} for every transistor outside the switches
    set half::devices [dict create \
        MXC {nfet 0.84 0.15 X VDD N} MXE {nfet 0.84 0.15 N XEN NX} MXT {nfet 0.84 0.15 NX TRACK BP} \
        MBI {nfet 0.42 0.5 IN G BP} MGC {nfet 1.26 0.15 G VDD M} MGT {nfet 0.84 0.15 M HOLD BP} \
        MBH {nfet 0.5 0.15 BP HOLD VSS} MBG {nfet 1.68 0.15 BP BPG VSS} \
        MGPA {nfet 0.84 0.15 VDD TRACK PM} MGPB {nfet 0.84 0.15 PM TRACK M} \
        MPC {pfet 0.42 0.5 T G VDD} MW1 {pfet 0.84 0.15 NW G VDD} MW2 {pfet 1.0 0.15 NW VREF T} \
        MPT {pfet 0.84 0.15 G X T} MX1 {pfet 0.42 0.15 X G T} MXP {pfet 0.42 0.15 X XEN VDD}]
    set rows {
        bp {MXC MXE MXT MBI MGC MGT}
        vss {MBH MBG MGPA MGPB}
        nw {MPC MW1 MW2 MPT MX1 MXP}
    }

    set saved [pantile::gen::open_cell sampler_half sampler_half]

    # wells and rows: the switch and the BP row in a deep n-well, the copy and
    # the VSS row beside it, the pfets on NW past the second channel
    set tap 0.29
    set pitch 0.36
    set row_y 8.7
    set gap 0.6
    set ms_box [half::place_cell sampler_half_ms xms 0 0]
    set cell_w [expr {[lindex $ms_box 2] - [lindex $ms_box 0]}]
    set bp_end [half::row [dict get $rows bp] 1.0 $row_y $gap]
    set bp_right [expr {max($bp_end, [lindex $ms_box 2] - $tap) + $tap}]

    set dnwell [list -1.38 -1.38 [expr {$bp_right + 1.38}] 0]
    set mc_x [expr {$bp_right + 2.3}]
    set mc_box [half::place_cell sampler_half_mc xmc $mc_x 0 1]
    set vss_end [half::row [dict get $rows vss] [expr {$mc_x + 1.0}] $row_y $gap]
    set vss_right [expr {max($vss_end, [lindex $mc_box 2] - $tap) + $tap}]

    set channel2_x [expr {$vss_right + 0.8}]
    set channel2_nets {BP VSS VDD M HOLD BPG TRACK T NW G X VREF XEN}
    set channel1_nets {TRACK XEN VDD M BP X HOLD G IN}
    set nw_x [expr {$channel2_x + 0.8 * [llength $channel2_nets] + 1.0}]
    set nw_end [half::row [dict get $rows nw] $nw_x $row_y $gap]

    # gate tracks start above the highest gate pad
    set pad_top 0
    dict for {name device} $half::placed {
        set pad_top [expr {max($pad_top, [dict get $device top] + 0.115)}]
    }
    set sd_top [expr {$row_y - 0.3}]
    set gate_bottom [expr {$pad_top + 0.3}]

    # terminals of the rows
    dict for {region names} $rows {
        foreach name $names {
            lassign [dict get $half::devices $name] type w l drain gate source
            set device [dict get $half::placed $name]
            half::request $region.sd $drain [dict get $device left] down [dict get $device bottom]
            half::request $region.sd $source [dict get $device right] down [dict get $device bottom]
            half::request $region.gate $gate [dict get $device gate] up [dict get $device top]
        }
    }

    # trunks of each channel, 0.8 um apart
    foreach {channel x0 step nets} [list 1 -2.4 -0.8 $channel1_nets 2 [expr {$channel2_x + 0.4}] 0.8 $channel2_nets] {
        set x $x0
        foreach net $nets {
            set trunk($channel,$net) $x
            set x [expr {$x + $step}]
        }
    }
    set region_channel {bp 1 vss 2 nw 2}

    # tracks: greedy over the spans of each bus's nets
    set track_w 0.3
    set track_pitch 0.6
    set bus_tracks [dict create]
    dict for {bus entries} $half::requests {
        lassign [split $bus .] region side
        set channel [dict get $region_channel $region]
        set spans [dict create]
        foreach entry $entries {
            lassign $entry net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        dict for {net span} $spans {
            lassign $span low high
            if {[info exists trunk($channel,$net)]} {
                set low [expr {min($low, $trunk($channel,$net))}]
                set high [expr {max($high, $trunk($channel,$net))}]
            }
            dict set spans $net [list [expr {$low - 0.2}] [expr {$high + 0.2}]]
        }
        set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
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
            if {$side eq "sd"} {
                set y [expr {$sd_top - $track_w / 2.0 - $track_pitch * $index}]
            } else {
                set y [expr {$gate_bottom + $track_w / 2.0 + $track_pitch * $index}]
            }
            dict set bus_tracks $bus $net [list $y $low $high]
            half::box metal2 $low [expr {$y - $track_w / 2.0}] $high [expr {$y + $track_w / 2.0}]
            if {[info exists trunk($channel,$net)]} {
                lappend trunk_stops($channel,$net) $y
                half::square via2 $trunk($channel,$net) $y 0.28
            }
        }
        dict set bus_count $bus [llength $ends]
    }

    # stubs from each terminal to its track
    dict for {bus entries} $half::requests {
        foreach entry $entries {
            lassign $entry net x kind from
            lassign [dict get $bus_tracks $bus $net] y
            if {$kind eq "down"} {
                half::box metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$from + 0.1}]
            } else {
                half::box metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            half::via1 $x $y
        }
    }

    set sd_low [expr {$sd_top - $track_pitch * max([dict get $bus_count bp.sd], [dict get $bus_count vss.sd], \
        [dict get $bus_count nw.sd])}]
    if {$sd_low < 3.96 + 0.2} {
        error "the source and drain tracks reach down to $sd_low um, into the switch below"
    }
    set region_top [expr {$gate_bottom + $track_pitch * max([dict get $bus_count bp.gate], \
        [dict get $bus_count vss.gate], [dict get $bus_count nw.gate]) + 0.1}]

    # tap rings of the rows, the lower side shared with the switch below
    set ring_boxes [list \
        BP p [list $tap 3.96 [expr {$bp_right - $tap}] $region_top] \
        VSS p [list [expr {$mc_x + $tap}] 3.96 [expr {$vss_right - $tap}] $region_top] \
        NW n [list [expr {$nw_x - 0.6}] 3.96 [expr {$nw_end - $gap + 0.6}] $region_top]]
    foreach {net type box} $ring_boxes {
        set ring [pantile::gen::guardring_plan [pantile::gen::guardring_params \
            [dict create type $type box $box width $tap pitch $pitch net $net]]]
        # the bottom side lies on the top side of the switch below, whose
        # contacts it keeps
        set shared [expr {$net eq "BP" ? [lindex $ms_box 2] : $net eq "VSS" ? [lindex $mc_box 2] : -1e9}]
        foreach shape [dict get $ring shapes] {
            lassign $shape layer llx lly urx ury
            if {$layer in {psc nsc mcon} && $ury <= 3.96 && $llx < $shared + 0.2} {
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
    foreach {net bus side} {BP bp.sd left VSS vss.sd right NW nw.sd left} {
        if {![dict exists $bus_tracks $bus $net]} {
            error "no $net track in $bus to tie its ring to"
        }
        lassign [dict get $bus_tracks $bus $net] y
        set x [expr {$side eq "left" ? $ring_left($net) : $ring_right($net)}]
        half::via1 $x $y
    }

    # deep n-well over the switch and the BP row, with its n-well ring and a
    # VDD tap in the middle of that ring
    lset dnwell 3 [expr {$region_top + $tap + 1.38}]
    lassign $dnwell dx0 dy0 dx1 dy1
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
    # the ring's own n-well would fill the deep n-well, so only the band is drawn
    foreach shape [dict get $vdd_ring shapes] {
        if {[lindex $shape 0] ne "nwell"} {
            half::box {*}$shape
        }
    }
    lassign [dict get $bus_tracks bp.gate VDD] y
    half::via1 [expr {$dx0 + 0.17 - $tap / 2.0 + 0.29}] $y

    # pins of the switch: IN leaves the drain bar on metal2, G and HOLD rise
    # to metal3 over the switch's own metal2 and drop back to metal2 at its
    # left side; the two outputs meet on the bar between the switches
    foreach {net y0 y1 x_to} {IN 1.87 2.17 0.9 G 2.45 2.75 0.55 HOLD 3.25 3.55 0.55} {
        set y [expr {($y0 + $y1) / 2.0}]
        half::box metal2 [expr {$trunk(1,$net) - 0.2}] $y0 $x_to $y1
        half::square via2 $trunk(1,$net) $y 0.28
        lappend trunk_stops(1,$net) $y
    }
    foreach {x_bar y_bar y_up x_strip} {2.95 2.87 2.6 3.15 3.6 3.255 3.4 3.8} {
        half::via1 $x_bar $y_bar 1
        half::box metal2 [expr {$x_bar - 0.2}] [expr {min($y_bar - 0.13, $y_up - 0.15)}] \
            [expr {$x_bar + 0.2}] [expr {max($y_bar + 0.13, $y_up + 0.15)}]
        half::square via2 $x_bar $y_up 0.28
        half::box metal3 0.15 [expr {$y_up - 0.2}] $x_strip [expr {$y_up + 0.2}]
        half::square via2 0.35 $y_up 0.28
    }
    half::box metal2 3.92 0.29 [expr {$mc_x + $cell_w - 3.92}] 0.59
    dict set plan pins OUT [pantile::gen::shape metal2 [expr {3.92 + 0.5}] 0.29 [expr {3.92 + 1.0}] 0.59]

    # the copy's gate and dummy gates on its ring, which is VSS
    set mirror [expr {$mc_x + $cell_w}]
    half::box metal1 [expr {$mirror - 3.08}] 3.0 [expr {$mirror - 2.9}] 3.14
    half::box metal1 [expr {$mc_x + 0.2}] 3.14 [expr {$mirror - 4.29 + 0.05}] 3.37
    dict set plan pins INX [pantile::gen::shape metal2 [expr {$mirror - 2.27}] 3.37 [expr {$mirror - 1.27}] 3.67]

    # trunks up to the links between the channels, then the links on metal4
    set link_y [expr {$region_top + $tap + 1.38 + 0.4 + 0.6}]
    set links {}
    foreach net $channel1_nets {
        if {[info exists trunk(2,$net)]} {
            lappend links $net
        }
    }
    set index 0
    foreach net $links {
        set y [expr {$link_y + 0.8 * $index}]
        half::box metal4 [expr {$trunk(1,$net) - 0.2}] [expr {$y - 0.2}] [expr {$trunk(2,$net) + 0.2}] [expr {$y + 0.2}]
        foreach channel {1 2} {
            half::square via3 $trunk($channel,$net) $y 0.32
            lappend trunk_stops($channel,$net) $y
        }
        incr index
    }
    set top_y [expr {$link_y + 0.8 * $index}]

    # bootstrap and well capacitors above the pfet row, one over the other so
    # that each one's top-plate pin leaves to the left clear of the other
    set mim_x [expr {$nw_x + 1.0}]
    set mim_y [expr {$region_top + 2.0}]
    set cb_box [half::place_cell sampler_half_cb xcb $mim_x $mim_y]
    set cw_box [half::place_cell sampler_half_cw xcw $mim_x [expr {[lindex $cb_box 3] + 2.5}]]
    foreach {cell box} [list sampler_half_cb $cb_box sampler_half_cw $cw_box] {
        lassign $box llx lly
        dict for {net pin} $mim_pins($cell) {
            lassign $pin layer px0 py0 px1 py1
            set px0 [expr {$px0 + $llx + 0.305}]
            set px1 [expr {$px1 + $llx + 0.305}]
            set py0 [expr {$py0 + $lly}]
            set py1 [expr {$py1 + $lly}]
            set y [expr {($py0 + $py1) / 2.0}]
            if {$layer eq "metal4"} {
                half::box metal4 [expr {$trunk(2,$net) - 0.2}] [expr {$y - 0.2}] $px1 [expr {$y + 0.2}]
                half::square via3 $trunk(2,$net) $y 0.32
            } else {
                set y [expr {$py0 - 0.6}]
                half::box metal3 [expr {$px0 + 0.5}] [expr {$y - 0.2}] [expr {$px0 + 0.9}] [expr {$py0 + 0.5}]
                half::box metal2 [expr {$trunk(2,$net) - 0.2}] [expr {$y - 0.15}] [expr {$px0 + 0.9}] [expr {$y + 0.15}]
                half::square via2 [expr {$px0 + 0.7}] $y 0.28
                half::square via2 $trunk(2,$net) $y 0.28
            }
            lappend trunk_stops(2,$net) $y
        }
    }

    # the trunks themselves, from their lowest to their highest stop
    foreach key [array names trunk_stops] {
        lassign [split $key ,] channel net
        set stops [lsort -real $trunk_stops($key)]
        set x $trunk($channel,$net)
        set low [expr {[lindex $stops 0] - 0.2}]
        set high [expr {max([lindex $stops end] + 0.2, $low + 0.8)}]
        half::box metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }

    # ports on the trunks
    foreach {net channel} {IN 1 VDD 2 VSS 2 TRACK 2 HOLD 2 XEN 2 BPG 2 VREF 2} {
        set x $trunk($channel,$net)
        set y [lindex [lsort -real $trunk_stops($channel,$net)] 0]
        dict set plan pins $net [pantile::gen::shape metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    }
    set ports {VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF}
    set ordered [dict create]
    foreach net $ports {
        dict set ordered $net [dict get $plan pins $net]
        dict set plan uses $net [expr {$net eq "VDD" ? "power" : $net eq "VSS" ? "ground" : "signal"}]
    }
    dict set plan pins $ordered
    dict set plan shapes $half::shapes
    pantile::gen::paint_plan $plan {dnwell nwell psd nsd locali metal1 metal2 metal3 metal4 psc nsc mcon via1 via2 via3}

    pantile::gen::finish_cell $saved
    load sampler_half
    select top cell
    puts "sampler_half: bbox [pantile::gen::selection_um]"
    file mkdir build/gds
    gds write build/gds/sampler_half.gds
} message]} {
    puts stderr "sampler_half: $message"
    exit 1
}
quit -noprompt
