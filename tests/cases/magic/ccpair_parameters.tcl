source gen/pantile.tcl

# a good cell first, so that drawn=0 below means something
set cases {
    good_pair   good_pair   {}
    good_pfet   good_pfet   {device pfet_01v8 fingers 12 rows 3 dummies 2}
    bad_width   bad_width   {w 0.41}
    bad_pattern bad_pattern {fingers 6 rows 2}
    bad_reach   bad_reach   {w 10 l 2.415 fingers 16 rows 4}
    bad_key     bad_key     {nf 4}
    again_pair  good_pair   {w 2.0}
}
foreach {case cell params} $cases {
    set failed [catch {pantile::gen::ccpair $cell $params} message]
    set drawn [expr {$cell in [cellname list allcells]}]
    set ports {}
    set features 0
    if {!$failed} {
        set message [lsort [dict keys [lindex $message 1]]]
        load $cell
        for {set index 1} {$index <= [port last]} {incr index} {
            lappend ports [port $index name]
        }
        set features [llength [dict get $pantile::gen::features $cell]]
    }
    puts "result $case failed=$failed drawn=$drawn ports=[lsort $ports] features=$features message=$message"
}
quit -noprompt
