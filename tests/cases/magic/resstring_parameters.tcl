source gen/pantile.tcl

# a good cell first, so that drawn=0 below means something
set cases {
    good_string   good_string  {width 0.35 length 4.06 segments 3}
    bad_width     bad_width    {width 0.34}
    bad_length    bad_length   {length 0.505}
    bad_segments  bad_segments {segments 0}
    again_string  good_string  {segments 3}
}
foreach {case cell params} $cases {
    set failed [catch {pantile::gen::resstring $cell $params} message]
    set drawn [expr {$cell in [cellname list allcells]}]
    puts "result $case failed=$failed drawn=$drawn message=$message"
}

# what the good cell holds: its ports in order, the span of its bodies, and
# the features written
load good_string
set ports {}
for {set index [port first]} {$index ne "" && $index >= 0 && [llength $ports] <= 20} {set index [port $index next]} {
    lappend ports [port $index name]
}
puts "ports [join $ports { }]"
puts "bodies [pantile::gen::probe xhrpoly 0 0 100 100]"
file mkdir build
puts "features [pantile::gen::write_features good_string build/good_string.features]"
quit -noprompt
