if {[catch {
    source gen/pantile.tcl
    set params [pantile::gen::read_params switch layout/switch_demo.params]
    lassign [pantile::gen::switch switch_demo $params] cell pins
    puts "switch_demo: [join [lmap {name pin} $pins {list $name {*}$pin}] {; }]"
    file mkdir build/gds
    gds write build/gds/switch_demo.gds
    pantile::gen::write_features switch_demo build/gds/switch_demo.features
} message]} {
    puts stderr "switch_demo: $message"
    exit 1
}
quit -noprompt
