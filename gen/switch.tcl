namespace eval pantile::gen {
    # the kit's generator centres each device on its origin, so a width or
    # length that is an odd multiple of 0.005 um would come out 0.005 um off
    variable switch_step 0.01

    variable switch_limits [dict create \
        w         {"" 10.0} \
        l         {0.15 2.0} \
        nf        {1 20} \
        tap_width {0.29 1.0}]
}

# dummy_w follows w when it is not given: half of w, rounded down to the step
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
    number switch $name $value
    range switch $name $value $min $max um $what
    ongrid switch $name $value
    set steps [expr {$value / $switch_step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "switch: $name = $value um is off the $switch_step um drawing step"
    }
    return $value
}

proc pantile::gen::switch_half {width} {
    variable switch_step
    format %.2f [expr {floor($width / 2.0 / $switch_step + 1e-6) * $switch_step}]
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

    set tap_width [switch_length tap_width [dict get $params tap_width] \
        {*}[dict get $switch_limits tap_width]]

    return [dict create device $device w [um $w] l [um $l] nf [expr {$nf}] \
        dummy_w [um $dummy_w] tap_width [um $tap_width]]
}

# this proc hides Tcl's switch command from every proc of the namespace, so
# code here must call ::switch
proc pantile::gen::switch {cell params} {
    cell_name switch $cell
    set merged [merge switch [switch_defaults] $params]
    set w [dict get $merged w]
    if {![dict exists $params dummy_w] && [string is double -strict $w] && $w == $w} {
        dict set merged dummy_w [switch_half $w]
    }
    set checked [switch_check $merged]
    return [switch_draw $cell $checked]
}

# drawing works in whole nanometres to keep sums on the grid
proc pantile::gen::switch_nm {um} {
    expr {int(round($um * 1000.0))}
}

proc pantile::gen::switch_box {llx lly urx ury} {
    box values {*}[lmap nm [list $llx $lly $urx $ury] {
        format %.3fum [expr {$nm / 1000.0}]
    }]
}

proc pantile::gen::switch_rect {layer llx lly urx ury} {
    switch_box $llx $lly $urx $ury
    paint $layer
}

# bounding box in nm of the paint of one layer inside a window, or empty
proc pantile::gen::switch_probe {layer llx lly urx ury} {
    select clear
    switch_box $llx $lly $urx $ury
    select area $layer
    if {[llength [lindex [what -list] 0]] == 0} {
        select clear
        return {}
    }
    set found [lmap um [select bbox] {switch_nm $um}]
    select clear
    return $found
}

# place one kit device, then read back its diffusion, its contact columns and
# the heights of its poly contacts, all relative to the diffusion centre
proc pantile::gen::switch_device {instance params width} {
    set kit sky130::sky130_fd_pr__[dict get $params device]
    set nf [dict get $params nf]
    magic::gencell $kit $instance w [um $width] l [dict get $params l] nf $nf \
        m 1 guard 0

    select cell $instance
    set bbox [lmap um [box values] {switch_nm $um}]
    select clear
    lassign $bbox llx lly urx ury

    set diff [expr {[dict get $params device] eq "nfet_01v8" ? "ndiff" : "pdiff"}]
    set contact [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    lassign [switch_probe $diff $llx $lly $urx $ury] dllx dlly durx dury
    set cx [expr {($dllx + $durx) / 2}]
    set cy [expr {($dlly + $dury) / 2}]

    # columns are equally spaced between the outer contacts
    lassign [switch_probe $contact $llx [expr {$cy - 5}] $urx [expr {$cy + 5}]] first _ last
    set pitch [expr {double($last - $first - 170) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set guess [expr {int(round($first + 85 + $k * $pitch))}]
        lassign [switch_probe $contact [expr {$guess - 150}] [expr {$cy - 5}] \
            [expr {$guess + 150}] [expr {$cy + 5}]] left _ right
        if {$right - $left != 170} {
            error "switch: column $k of $instance not found near x = $guess nm"
        }
        lappend columns [expr {($left + $right) / 2 - $cx}]
    }

    set top [switch_probe pc $llx $dury $urx $ury]
    set bottom [switch_probe pc $llx $lly $urx $dlly]
    set gates {}
    foreach found [list $top $bottom] {
        if {$found eq {}} {
            lappend gates {}
        } else {
            lappend gates [expr {([lindex $found 1] + [lindex $found 3]) / 2 - $cy}]
        }
    }

    return [dict create instance $instance x $cx y $cy columns $columns \
        top [lindex $gates 0] bottom [lindex $gates 1] \
        half [expr {($durx - $dllx) / 2}]]
}

proc pantile::gen::switch_move {device x y} {
    select cell [dict get $device instance]
    set dx [expr {$x - [dict get $device x]}]
    set dy [expr {$y - [dict get $device y]}]
    if {$dx > 0} {move e [format %.3fum [expr {$dx / 1000.0}]]}
    if {$dx < 0} {move w [format %.3fum [expr {-$dx / 1000.0}]]}
    if {$dy > 0} {move n [format %.3fum [expr {$dy / 1000.0}]]}
    if {$dy < 0} {move s [format %.3fum [expr {-$dy / 1000.0}]]}
    select clear
    dict set device x $x
    dict set device y $y
    return $device
}

proc pantile::gen::switch_draw {cell params} {
    if {[cellname list exists $cell] ne "0"} {
        error "switch: cell $cell already exists"
    }
    set saved_units [units]
    units microns
    cellname create $cell
    load $cell
    box values 0 0 0 0

    set nfet [expr {[dict get $params device] eq "nfet_01v8"}]
    set nf [dict get $params nf]
    set tap [switch_nm [dict get $params tap_width]]

    # rules used below, in nm
    set m1_width 230
    set m1_space 140
    set via 260
    set via_extend 30
    set m2_bar 300

    # devices, built apart and moved into the row afterwards
    set devices {}
    set offset 0
    foreach {name width} [list \
            dummy_d [dict get $params dummy_w] \
            main [dict get $params w] \
            dummy_s [dict get $params dummy_w]] {
        box values [format %.3fum [expr {$offset / 1000.0}]] 0 \
            [format %.3fum [expr {$offset / 1000.0}]] 0
        dict set devices $name [switch_device x$name $params $width]
        incr offset [expr {2 * [dict get $devices $name half] + 5000}]
    }

    # row of devices, spaced by their outer columns, which the via1 pads widen
    set column_half [expr {$via / 2}]
    set gap [expr {$m1_space + $m1_width + $m1_space}]
    set placed {}
    set x [expr {$tap + $m1_space + $m1_width + $m1_space + $column_half}]
    foreach name {dummy_d main dummy_s} {
        set device [dict get $devices $name]
        set columns [dict get $device columns]
        set centre [expr {$x - [lindex $columns 0]}]
        dict set placed $name [list $centre [lmap c $columns {expr {$c + $centre}}]]
        set inner_right [expr {$centre + [lindex $columns end]}]
        set x [expr {$inner_right + 2 * $column_half + $gap}]
    }

    # heights: G bars at the switch's contacts, GD bars outside them
    set main [dict get $devices main]
    set g_top [dict get $main top]
    set g_bottom [dict get $main bottom]
    if {$g_top eq {} || $g_bottom eq {}} {
        error "switch: the kit drew the switch without gate contacts on both ends"
    }
    set half_bar [expr {$m1_width / 2}]
    set gd_top_low [expr {$g_top + $half_bar + $m1_space}]
    set gd_top_high [expr {$gd_top_low + $m1_width}]
    set gd_bottom_high [expr {$g_bottom - $half_bar - $m1_space}]
    set gd_bottom_low [expr {$gd_bottom_high - $m1_width}]
    set d_bar_high [expr {$gd_top_high + $m2_bar}]
    set s_bar_low [expr {$gd_bottom_low - $m2_bar}]
    set ring_low [expr {$s_bar_low - $tap}]
    set ring_high [expr {$d_bar_high + $tap}]
    set ring_right [expr {$inner_right + $column_half + $m1_space + $m1_width + $m1_space + $tap}]

    # shift so that the ring starts at the origin
    set y0 [expr {-$ring_low}]
    foreach name {dummy_d main dummy_s} {
        dict set devices $name [switch_move [dict get $devices $name] \
            [lindex [dict get $placed $name] 0] $y0]
    }
    set height [expr {$ring_high - $ring_low}]
    set width $ring_right

    # gate bars
    set main_columns [lindex [dict get $placed main] 1]
    set g_left [expr {[lindex $main_columns 0] - $column_half - $m1_space - $m1_width}]
    set g_right [expr {[lindex $main_columns end] + $column_half + $m1_space + $m1_width}]
    foreach level [list $g_top $g_bottom] {
        switch_rect metal1 $g_left [expr {$y0 + $level - $half_bar}] \
            $g_right [expr {$y0 + $level + $half_bar}]
    }
    foreach side [list $g_left [expr {$g_right - $m1_width}]] {
        switch_rect metal1 $side [expr {$y0 + $g_bottom - $half_bar}] \
            [expr {$side + $m1_width}] [expr {$y0 + $g_top + $half_bar}]
    }

    # dummy gate loop
    set gd_left [expr {$tap + $m1_space}]
    set gd_right [expr {$ring_right - $tap - $m1_space}]
    switch_rect metal1 $gd_left [expr {$y0 + $gd_top_low}] $gd_right [expr {$y0 + $gd_top_high}]
    switch_rect metal1 $gd_left [expr {$y0 + $gd_bottom_low}] $gd_right [expr {$y0 + $gd_bottom_high}]
    switch_rect metal1 $gd_left [expr {$y0 + $gd_bottom_low}] \
        [expr {$gd_left + $m1_width}] [expr {$y0 + $gd_top_high}]
    switch_rect metal1 [expr {$gd_right - $m1_width}] [expr {$y0 + $gd_bottom_low}] \
        $gd_right [expr {$y0 + $gd_top_high}]
    foreach name {dummy_d dummy_s} {
        set device [dict get $devices $name]
        set columns [lindex [dict get $placed $name] 1]
        if {$name eq "dummy_d"} {
            set from $gd_left
            set to [expr {[lindex $columns end] - $column_half}]
        } else {
            set from [expr {[lindex $columns 0] + $column_half}]
            set to $gd_right
        }
        foreach level [list [dict get $device top] [dict get $device bottom]] {
            if {$level ne {}} {
                switch_rect metal1 $from [expr {$y0 + $level - $half_bar}] \
                    $to [expr {$y0 + $level + $half_bar}]
            }
        }
    }

    # drain and source straps on metal2
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            lappend drains [lindex $main_columns $k]
        } else {
            lappend sources [lindex $main_columns $k]
        }
    }
    lappend drains {*}[lindex [dict get $placed dummy_d] 1]
    lappend sources {*}[lindex [dict get $placed dummy_s] 1]
    set half_via [expr {$via / 2}]
    foreach column [concat $drains $sources] {
        switch_rect metal1 [expr {$column - $half_via}] [expr {$y0 - $half_via - $via_extend}] \
            [expr {$column + $half_via}] [expr {$y0 + $half_via + $via_extend}]
        switch_rect via1 [expr {$column - $half_via}] [expr {$y0 - $half_via}] \
            [expr {$column + $half_via}] [expr {$y0 + $half_via}]
    }
    foreach column $drains {
        switch_rect metal2 [expr {$column - $half_via}] [expr {$y0 - $half_via - $via_extend}] \
            [expr {$column + $half_via}] [expr {$y0 + $d_bar_high}]
    }
    foreach column $sources {
        switch_rect metal2 [expr {$column - $half_via}] [expr {$y0 + $s_bar_low}] \
            [expr {$column + $half_via}] [expr {$y0 + $half_via + $via_extend}]
    }
    set drains [lsort -integer $drains]
    set sources [lsort -integer $sources]
    set d_bar [list [expr {[lindex $drains 0] - $half_via}] [expr {$y0 + $d_bar_high - $m2_bar}] \
        [expr {[lindex $drains end] + $half_via}] [expr {$y0 + $d_bar_high}]]
    set s_bar [list [expr {[lindex $sources 0] - $half_via}] [expr {$y0 + $s_bar_low}] \
        [expr {[lindex $sources end] + $half_via}] [expr {$y0 + $s_bar_low + $m2_bar}]]
    switch_rect metal2 {*}$d_bar
    switch_rect metal2 {*}$s_bar

    # body tap ring
    if {$nfet} {
        set tap_diff psd
        set tap_contact psc
    } else {
        set tap_diff nsd
        set tap_contact nsc
    }
    # contacts of the side strips stop short of the top and bottom strips,
    # whose contacts run through the corners, to keep cut spacing there
    set inset [expr {($tap - 170) / 2}]
    set cut_space 190
    foreach side [list \
            [list 0 0 $width $tap] \
            [list 0 [expr {$height - $tap}] $width $height] \
            [list 0 0 $tap $height] \
            [list [expr {$width - $tap}] 0 $width $height]] {
        lassign $side llx lly urx ury
        foreach layer [list $tap_diff locali metal1] {
            switch_rect $layer $llx $lly $urx $ury
        }
        if {$urx - $llx > $ury - $lly} {
            set cut [list [expr {$llx + $tap}] [expr {$lly + $inset}] \
                [expr {$urx - $tap}] [expr {$ury - $inset}]]
        } else {
            set cut [list [expr {$llx + $inset}] [expr {$lly + $tap + $cut_space}] \
                [expr {$urx - $inset}] [expr {$ury - $tap - $cut_space}]]
        }
        switch_rect $tap_contact {*}$cut
        switch_rect mcon {*}$cut
    }
    if {!$nfet} {
        switch_rect nwell -180 -180 [expr {$width + 180}] [expr {$height + 180}]
    }

    # ports, in the order of the schematic
    set g_bar [list $g_left [expr {$y0 + $g_top - $half_bar}] $g_right [expr {$y0 + $g_top + $half_bar}]]
    set gd_bar [list $gd_left [expr {$y0 + $gd_top_low}] $gd_right [expr {$y0 + $gd_top_high}]]
    set b_bar [list 0 0 $width $tap]
    set pins {}
    set index 0
    foreach {name layer rect use} [list \
            D metal2 $d_bar signal \
            S metal2 $s_bar signal \
            G metal1 $g_bar signal \
            GD metal1 $gd_bar signal \
            B metal1 $b_bar [expr {$nfet ? "ground" : "power"}]] {
        switch_box {*}$rect
        label $name c $layer
        port make [incr index]
        port class inout
        port use $use
        dict set pins $name [list $layer {*}[lmap nm $rect {um [expr {$nm / 1000.0}]}]]
    }

    select top cell
    select clear
    units {*}$saved_units
    return [list $cell $pins]
}
