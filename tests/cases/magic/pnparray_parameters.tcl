source gen/pantile.tcl

# a good cell first, so that drawn=0 below means something
set cases {
    good_small  good_small  {}
    good_large  good_large  {emitter 3.40}
    bad_emitter bad_emitter {emitter 1.0}
    bad_spacing bad_spacing {spacing 1.265}
    bad_pitch   bad_pitch   {pitch 0.355}
    again       good_small  {spacing 2.0}
}
foreach {case cell params} $cases {
    set failed [catch {pantile::gen::pnparray $cell $params} message]
    set drawn [expr {$cell in [cellname list allcells]}]
    puts "result $case failed=$failed drawn=$drawn message=$message"
}

# the base wells must come out as the pnp layer, with no plain n-well left
foreach cell {good_small good_large} {
    load $cell
    select top cell
    set bbox [pantile::gen::selection_um]
    select clear
    puts "paint $cell pnp=[pantile::gen::probe pnp {*}$bbox] nwell=[pantile::gen::probe nwell {*}$bbox]"
}
quit -noprompt
