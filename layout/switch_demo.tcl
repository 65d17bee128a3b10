source gen/pantile.tcl

set params [dict create device nfet_01v8 w 0.84 l 0.15 nf 1 dummy_w 0.42]

if {[catch {pantile::gen::switch switch_demo $params} result]} {
    puts stderr "switch_demo: $result"
    exit 1
}
lassign $result cell pins
puts "switch_demo: [join [lmap {name pin} $pins {list $name {*}$pin}] {; }]"

file mkdir build/gds
gds write build/gds/switch_demo.gds
quit -noprompt
