if {[catch {
    source gen/pantile.tcl
    set params [pantile::gen::read_params resstring layout/resstring_demo.params]
    lassign [pantile::gen::resstring resstring_demo $params] cell pins
    puts "resstring_demo: [join [lmap {name pin} $pins {list $name {*}$pin}] {; }]"
    file mkdir build/gds
    gds write build/gds/resstring_demo.gds
    pantile::gen::write_features resstring_demo build/gds/resstring_demo.features
} message]} {
    puts stderr "resstring_demo: $message"
    exit 1
}
quit -noprompt
