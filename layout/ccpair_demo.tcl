if {[catch {
    source gen/pantile.tcl
    set params [pantile::gen::read_params ccpair layout/ccpair_demo.params]
    lassign [pantile::gen::ccpair ccpair_demo $params] cell pins
    puts "ccpair_demo: [join [lmap {name pin} $pins {list $name {*}$pin}] {; }]"
    file mkdir build/gds
    gds write build/gds/ccpair_demo.gds
    pantile::gen::write_features ccpair_demo build/gds/ccpair_demo.features
} message]} {
    puts stderr "ccpair_demo: $message"
    exit 1
}
quit -noprompt
