# parameter sets on every documented bound and one step past it, for
# tests/tcl/params.test (NAME_params alone) and tests/tcl/params_magic.test
# (the whole generator in Magic); each entry is the generator, a case name,
# the parameters, and the message of the stop or empty for a pass

# a map of alternate nets, rows x columns
proc params_map {rows columns} {
    set map {}
    for {set row 0} {$row < $rows} {incr row} {
        set entries {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend entries [expr {($row + $column) % 2 ? "OUTN" : "OUTP"}]
        }
        lappend map $entries
    }
    return $map
}

set params_sets [list \
    switch device_n {device nfet_01v8} {} \
    switch device_p {device pfet_01v8} {} \
    switch device_kit {device nokit_fet} {switch: device = 'nokit_fet' is not one of nfet_01v8, pfet_01v8} \
    switch w_min {w 0.42} {} \
    switch w_under {w 0.41} {switch: w = 0.41 um is below the model minimum 0.42 um} \
    switch w_max {w 10.0} {} \
    switch w_over {w 10.01} {switch: w = 10.01 um is above the maximum 10.0 um} \
    switch w_step {w 0.845} {switch: w = 0.845 um is off the 0.01 um drawing step} \
    switch l_min {l 0.15} {} \
    switch l_under {l 0.14} {switch: l = 0.14 um is below the kit minimum 0.15 um} \
    switch l_max {l 2.0} {} \
    switch l_over {l 2.01} {switch: l = 2.01 um is above the kit maximum 2.0 um} \
    switch l_step {l 0.155} {switch: l = 0.155 um is off the 0.01 um drawing step} \
    switch nf_min {nf 1} {} \
    switch nf_under {nf 0} {switch: nf = 0 is below the minimum 1} \
    switch nf_max {nf 20} {} \
    switch nf_over {nf 21} {switch: nf = 21 is above the maximum 20} \
    switch dummy_min {w 2.0 dummy_w 0.42} {} \
    switch dummy_under {w 2.0 dummy_w 0.41} {switch: dummy_w = 0.41 um is below the model minimum 0.42 um} \
    switch dummy_max {w 0.84 dummy_w 0.84} {} \
    switch dummy_over {w 0.84 dummy_w 0.85} {switch: dummy_w = 0.85 um is above the maximum w = 0.84 um} \
    switch dummy_step {w 2.0 dummy_w 0.425} {switch: dummy_w = 0.425 um is off the 0.01 um drawing step} \
    switch dummy_default {w 0.6} {} \
    switch dummy_default_p {device pfet_01v8 w 0.83} {} \
    switch tap_min {tap_width 0.29} {} \
    switch tap_under {tap_width 0.285} {switch: tap_width = 0.285 um is below the minimum 0.29 um} \
    switch tap_max {tap_width 1.0} {} \
    switch tap_over {tap_width 1.005} {switch: tap_width = 1.005 um is above the maximum 1.0 um} \
    switch tap_odd {tap_width 0.785} {} \
    switch tap_odd_low {tap_width 0.305} {} \
    switch tap_grid {tap_width 0.787} {switch: tap_width = 0.787 um is off the 0.005 um grid} \
    switch largest {device pfet_01v8 w 10.0 l 2.0 nf 20 dummy_w 10.0 tap_width 1.0} {} \
    \
    mimarray w_min {w 2.0} {} \
    mimarray w_under {w 1.995} {mimarray: w = 1.995 um is below the kit minimum 2.0 um} \
    mimarray w_max {w 30.0} {} \
    mimarray w_over {w 30.005} {mimarray: w = 30.005 um is above the kit maximum 30.0 um} \
    mimarray w_grid {w 2.002} {mimarray: w = 2.002 um is off the 0.005 um grid} \
    mimarray l_min {l 2.0} {} \
    mimarray l_under {l 1.995} {mimarray: l = 1.995 um is below the kit minimum 2.0 um} \
    mimarray l_max {l 30.0} {} \
    mimarray l_over {l 30.005} {mimarray: l = 30.005 um is above the kit maximum 30.0 um} \
    mimarray rows_min [list rows 1 map [params_map 1 4]] {} \
    mimarray rows_under [list rows 0 map [params_map 4 4]] {mimarray: rows = 0 is below the minimum 1} \
    mimarray rows_max [list rows 16 map [params_map 16 4]] {} \
    mimarray rows_over [list rows 17 map [params_map 17 4]] {mimarray: rows = 17 is above the maximum 16} \
    mimarray columns_min [list columns 1 map [params_map 4 1]] {} \
    mimarray columns_under [list columns 0 map [params_map 4 1]] {mimarray: columns = 0 is below the minimum 1} \
    mimarray columns_max [list columns 16 map [params_map 4 16]] {} \
    mimarray columns_over [list columns 17 map [params_map 4 17]] {mimarray: columns = 17 is above the maximum 16} \
    mimarray column_gap_min {column_gap 0.84} {} \
    mimarray column_gap_under {column_gap 0.835} {mimarray: column_gap = 0.835 um is below the kit (capm.2a) minimum 0.84 um} \
    mimarray column_gap_max {column_gap 10.0} {} \
    mimarray column_gap_over {column_gap 10.005} {mimarray: column_gap = 10.005 um is above the maximum 10.0 um} \
    mimarray column_gap_grid {column_gap 0.842} {mimarray: column_gap = 0.842 um is off the 0.005 um grid} \
    mimarray row_gap_min {row_gap 1.61} {} \
    mimarray row_gap_under {row_gap 1.605} {mimarray: row_gap = 1.605 um is below the two-track minimum 1.61 um} \
    mimarray row_gap_max {row_gap 10.0} {} \
    mimarray row_gap_over {row_gap 10.005} {mimarray: row_gap = 10.005 um is above the maximum 10.0 um} \
    mimarray row_gap_grid {row_gap 1.612} {mimarray: row_gap = 1.612 um is off the 0.005 um grid} \
    mimarray dummies_none {dummies 0} {} \
    mimarray dummies_over {dummies 2} {mimarray: dummies = '2' is not one of 0, 1} \
    mimarray shield_metal1 {shield metal1} {} \
    mimarray shield_other {shield metal3} {mimarray: shield = 'metal3' is not one of metal1, metal2} \
    mimarray map_two {map {{A B} {B A}} rows 2 columns 2} {} \
    mimarray map_three {map {{A B} {C A}} rows 2 columns 2} {mimarray: map names 3 nets (A, B, C), above the maximum 2 that the metal4 tracks can route} \
    mimarray map_ground {map {{A VSS} {B A}} rows 2 columns 2} {mimarray: map entry 'VSS' at row 1, column 2 is the ground net; an active unit needs a net of its own} \
    mimarray map_case {map {{A a} {a A}} rows 2 columns 2} {mimarray: map nets 'A' and 'a' differ only in case, which SPICE reads as one net} \
    mimarray map_rows {map {{A B}} rows 2 columns 2} {mimarray: map has 1 rows, expected exactly rows = 2} \
    mimarray largest [list w 30.0 l 30.0 rows 16 columns 16 map [params_map 16 16] column_gap 10.0 row_gap 10.0] {} \
    \
    guardring type_n {type n} {} \
    guardring type_other {type x} {guardring: type = 'x' is not one of p, n} \
    guardring box_min {box {0 0 0.5 0.5}} {} \
    guardring box_narrow {box {0 0 0.495 0.5}} {guardring: box width = 0.495 um is below the minimum 0.5 um} \
    guardring box_low {box {0 0 0.5 0.495}} {guardring: box height = 0.495 um is below the minimum 0.5 um} \
    guardring box_max {box {-500 -500 500 500} pitch 10} {} \
    guardring box_wide {box {-500 0 500.005 1} pitch 10} {guardring: box width = 1000.005 um is above the maximum 1000.0 um} \
    guardring box_high {box {0 -500.005 1 500} pitch 10} {guardring: box height = 1000.005 um is above the maximum 1000.0 um} \
    guardring box_far {box {-100000 -100000 -99999 -99999}} {} \
    guardring box_past {box {-100000.005 0 -99999.5 1}} {guardring: box.llx = -100000.005 um is below the minimum -1e5 um} \
    guardring box_grid {box {0 0 2.002 2}} {guardring: box.urx = 2.002 um is off the 0.005 um grid} \
    guardring width_min {width 0.29} {} \
    guardring width_under {width 0.285} {guardring: width = 0.285 um is below the minimum 0.29 um} \
    guardring width_max {width 5.0} {} \
    guardring width_over {width 5.005} {guardring: width = 5.005 um is above the maximum 5.0 um} \
    guardring pitch_min {pitch 0.36} {} \
    guardring pitch_under {pitch 0.355} {guardring: pitch = 0.355 um is below the minimum 0.36 um} \
    guardring pitch_max {pitch 10.0} {} \
    guardring pitch_over {pitch 10.005} {guardring: pitch = 10.005 um is above the maximum 10.0 um} \
    guardring net_bad {net 1VSS} {guardring: net = '1VSS' is not a plain identifier} \
    \
    ccpair w_min {w 0.42} {} \
    ccpair w_under {w 0.415} {ccpair: w = 0.415 um is below the model minimum 0.42 um} \
    ccpair w_max {w 10.0} {} \
    ccpair w_over {w 10.005} {ccpair: w = 10.005 um is above the maximum 10.0 um} \
    ccpair l_min {l 0.15} {} \
    ccpair l_under {l 0.145} {ccpair: l = 0.145 um is below the kit minimum 0.15 um} \
    ccpair l_max {l 4.0} {} \
    ccpair l_over {l 4.005} {ccpair: l = 4.005 um is above the kit maximum 4.0 um} \
    ccpair fingers_min {fingers 4 rows 1} {} \
    ccpair fingers_two {fingers 2 rows 1} {ccpair: fingers = 2 is below the minimum 4} \
    ccpair fingers_max {fingers 64 rows 2 l 0.15} {} \
    ccpair fingers_over {fingers 66 rows 2 l 0.15} {ccpair: fingers = 66 is above the maximum 64} \
    ccpair fingers_odd {fingers 5 rows 1} {ccpair: fingers = 5 is odd, but the fingers of each device come in pairs around a shared drain} \
    ccpair fingers_split {fingers 6 rows 2} {ccpair: fingers = 6 makes 3 finger pairs of each device, which do not split evenly over rows = 2} \
    ccpair fingers_balance {fingers 6 rows 3} {ccpair: fingers = 6 over rows = 3 puts 1 finger pair(s) of each device in a row; with an odd row count every row must be common-centroid alone, which needs an even number of pairs a row} \
    ccpair fingers_three_rows {fingers 12 rows 3} {} \
    ccpair rows_min {fingers 8 rows 1} {} \
    ccpair rows_under {rows 0} {ccpair: rows = 0 is below the minimum 1} \
    ccpair rows_max {fingers 16 rows 8} {} \
    ccpair rows_over {fingers 36 rows 9} {ccpair: rows = 9 is above the maximum 8} \
    ccpair dummies_min {dummies 1} {} \
    ccpair dummies_under {dummies 0} {ccpair: dummies = 0 is below the minimum 1} \
    ccpair dummies_max {dummies 4} {} \
    ccpair dummies_over {dummies 5} {ccpair: dummies = 5 is above the maximum 4} \
    ccpair tap_min {tap_width 0.29} {} \
    ccpair tap_under {tap_width 0.285} {ccpair: tap_width = 0.285 um is below the minimum 0.29 um} \
    ccpair tap_max {tap_width 1.0} {} \
    ccpair tap_over {tap_width 1.005} {ccpair: tap_width = 1.005 um is above the maximum 1.0 um} \
    ccpair reach_n {w 10 l 2.36 fingers 16 rows 4} {} \
    ccpair reach_n_past {w 10 l 2.365 fingers 16 rows 4} {ccpair: row 2 would have diffusion more than 15.0 um from the tap ring's contacts (LU.2) in a 29.720 x 48.700 um opening; use fewer fingers a row or fewer rows} \
    ccpair reach_p {device pfet_01v8 w 10 l 2.29 fingers 16 rows 4 tap_width 1.0} {} \
    ccpair reach_p_past {device pfet_01v8 w 10 l 2.295 fingers 16 rows 4 tap_width 1.0} {ccpair: row 2 would have diffusion more than 15.0 um from the tap ring's contacts (LU.3) in a 29.020 x 48.700 um opening; use fewer fingers a row or fewer rows} \
    ccpair largest {device pfet_01v8 w 10.0 l 4.0 fingers 64 rows 2 dummies 4 tap_width 1.0} {} \
    \
    resstring width_kit {width 0.69} {} \
    resstring width_other {width 0.34} {resstring: width = 0.34 um is not one of the kit widths 0.35, 0.69, 1.41, 2.85, 5.73 um} \
    resstring length_min {length 0.51} {} \
    resstring length_under {length 0.505} {resstring: length = 0.505 um is below the kit (P+ poly.1a) minimum 0.51 um} \
    resstring length_max {length 50.0} {} \
    resstring length_over {length 50.005} {resstring: length = 50.005 um is above the maximum 50.0 um} \
    resstring segments_min {segments 1} {} \
    resstring segments_under {segments 0} {resstring: segments = 0 is below the minimum 1} \
    resstring segments_max {segments 64} {} \
    resstring segments_over {segments 65} {resstring: segments = 65 is above the maximum 64} \
    resstring spacing_min {spacing 0.21} {} \
    resstring spacing_under {spacing 0.205} {resstring: spacing = 0.205 um is below the kit (poly.2) minimum 0.21 um} \
    resstring spacing_max {spacing 10.0} {} \
    resstring spacing_over {spacing 10.005} {resstring: spacing = 10.005 um is above the maximum 10.0 um} \
    resstring tap_min {tap_width 0.29} {} \
    resstring tap_under {tap_width 0.285} {resstring: tap_width = 0.285 um is below the kit minimum 0.29 um} \
    resstring tap_max {tap_width 5.0} {} \
    resstring tap_over {tap_width 5.005} {resstring: tap_width = 5.005 um is above the maximum 5.0 um} \
    resstring opening_max {width 5.73 length 50 segments 64 spacing 9.55 tap_width 5} {} \
    resstring opening_over {width 5.73 length 50 segments 64 spacing 9.555 tap_width 5} {resstring: segments = 64, width = 5.73 um and spacing = 9.555 um make the ring's opening 1000.215 um wide, above the maximum 1000.0 um} \
    resstring opening_review {width 5.73 length 50 segments 64 spacing 10 tap_width 5} {resstring: segments = 64, width = 5.73 um and spacing = 10.000 um make the ring's opening 1029.140 um wide, above the maximum 1000.0 um} \
    \
    pnparray emitter_large {emitter 3.40} {} \
    pnparray emitter_other {emitter 1.0} {pnparray: emitter = '1.0' is not one of 0.68, 3.40} \
    pnparray spacing_min {spacing 1.27} {} \
    pnparray spacing_under {spacing 1.265} {pnparray: spacing = 1.265 um is below the n-well (nwell.2a) minimum 1.27 um} \
    pnparray spacing_max {spacing 10.0} {} \
    pnparray spacing_over {spacing 10.005} {pnparray: spacing = 10.005 um is above the maximum 10.0 um} \
    pnparray ring_min {ring_width 0.29} {} \
    pnparray ring_under {ring_width 0.285} {pnparray: ring_width = 0.285 um is below the minimum 0.29 um} \
    pnparray ring_max {ring_width 2.0} {} \
    pnparray ring_over {ring_width 2.005} {pnparray: ring_width = 2.005 um is above the maximum 2.0 um} \
    pnparray ring_grid {ring_width 0.362} {pnparray: ring_width = 0.362 um is off the 0.005 um grid} \
    pnparray pitch_min {pitch 0.36} {} \
    pnparray pitch_under {pitch 0.355} {pnparray: pitch = 0.355 um is below the minimum 0.36 um} \
    pnparray pitch_max {pitch 10.0} {} \
    pnparray pitch_over {pitch 10.005} {pnparray: pitch = 10.005 um is above the maximum 10.0 um} \
    pnparray largest {emitter 3.40 spacing 10.0 ring_width 2.0 pitch 10.0} {} \
]

# a mimarray set without a map takes one of its own size
set params_filled {}
foreach {generator name params message} $params_sets {
    if {$generator eq "mimarray" && ![dict exists $params map]} {
        set rows [expr {[dict exists $params rows] ? [dict get $params rows] : 4}]
        set columns [expr {[dict exists $params columns] ? [dict get $params columns] : 4}]
        dict set params map [params_map $rows $columns]
    }
    lappend params_filled $generator $name $params $message
}
set params_sets $params_filled
unset params_filled
