source gen/pantile.tcl

# a good cell first, so that drawn=0 below means something
set cases {
    switch   good_switch  {w 0.84}
    switch   bad_switch   {w 0.41}
    switch   bad_dummy    {w 0.84 dummy_w 0.41}
    mimarray bad_mimarray {w 1.995 l 2.0 rows 1 columns 2 map {{A B}}}
}
foreach {generator cell params} $cases {
    set failed [catch {pantile::gen::$generator $cell $params} message]
    set drawn [expr {$cell in [cellname list allcells]}]
    puts "result $cell failed=$failed drawn=$drawn message=$message"
}
quit -noprompt
