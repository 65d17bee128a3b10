if {[catch {
    source gen/pantile.tcl
    set params [pantile::gen::read_params mimarray layout/mimarray_demo.params]
    pantile::gen::mimarray mimarray_demo $params
    file mkdir build/gds
    gds write build/gds/mimarray_demo.gds
    pantile::gen::write_features mimarray_demo build/gds/mimarray_demo.features
} message]} {
    puts stderr "mimarray_demo: $message"
    exit 1
}
quit -noprompt
