if {[catch {
    source gen/pantile.tcl
    set params [pantile::gen::read_params pnparray layout/pnparray_demo.params]
    lassign [pantile::gen::pnparray pnparray_demo $params] cell pins
    puts "pnparray_demo: [join [lmap {name pin} $pins {list $name {*}$pin}] {; }]"
    file mkdir build/gds
    gds write build/gds/pnparray_demo.gds
    pantile::gen::write_features pnparray_demo build/gds/pnparray_demo.features
} message]} {
    puts stderr "pnparray_demo: $message"
    exit 1
}
quit -noprompt
