# draws the demo switch and a small array, each clean and with one feature
# taken out after the generator ran, for the layout check's tests; the
# switch's dummies are kit devices in subcells, so one is deleted whole
source gen/pantile.tcl

proc planted_write {cell} {
    gds write $cell.gds
    pantile::gen::write_features $cell $cell.features
}

proc planted_erase {layers llx lly urx ury} {
    pantile::gen::place_box $llx $lly $urx $ury
    erase $layers
}

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set switch_params [pantile::gen::read_params switch [file join $root layout switch_demo.params]]
set array_params {rows 2 columns 2 map {{A B} {B A}} dummies 0}
set channel [open array.params w]
puts $channel $array_params
close $channel

foreach {cell edit} {
    switch_clean {}
    switch_dummy {select cell xdummy_s; delete}
    switch_ring  {planted_erase psd,psc 2.0 0.0 2.005 0.29}
} {
    pantile::gen::switch $cell $switch_params
    load $cell
    eval $edit
    planted_write $cell
}

foreach {cell edit} {
    array_clean  {}
    array_shield {planted_erase metal2 {*}[lrange [lindex [dict get $pantile::gen::features array_shield] 0] 3 end]}
} {
    pantile::gen::mimarray $cell $array_params
    load $cell
    eval $edit
    planted_write $cell
}
quit -noprompt
