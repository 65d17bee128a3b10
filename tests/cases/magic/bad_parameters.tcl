source gen/pantile.tcl

# a good cell first, so that drawn=0 below means something
set cases {
    good_switch    switch   good_switch   {w 0.84}
    bad_switch     switch   bad_switch    {w 0.41}
    bad_dummy      switch   bad_dummy     {w 0.84 dummy_w 0.41}
    bad_mimarray   mimarray bad_mimarray  {w 1.995 l 2.0 rows 1 columns 2 map {{A B}}}
    good_mimarray  mimarray good_mimarray {rows 1 columns 2 map {{A B}}}
    again_mimarray mimarray good_mimarray {rows 1 columns 2 map {{A B}}}
    again_switch   switch   good_mimarray {w 0.84}
}
foreach {case generator cell params} $cases {
    set failed [catch {pantile::gen::$generator $cell $params} message]
    set drawn [expr {$cell in [cellname list allcells]}]
    puts "result $case failed=$failed drawn=$drawn message=$message"
}
quit -noprompt
