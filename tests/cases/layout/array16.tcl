source gen/pantile.tcl
set params [pantile::gen::read_params mimarray tests/cases/layout/array16.params]
pantile::gen::mimarray array16 $params
file mkdir build/bench
gds write build/bench/array16.gds
pantile::gen::write_features array16 build/bench/array16.features
quit -noprompt
