source gen/pantile.tcl

set good {
    good_p {type p box {0 0 1 1} width 0.29 pitch 0.36 net VSS}
    good_n {type n box {0 0 1 1} width 0.29 pitch 0.36 net VDD}
}

# a good cell first, so that drawn=0 below means something
set cases [list \
    good_p    good_p    [dict get $good good_p] \
    good_n    good_n    [dict get $good good_n] \
    bad_width bad_width {type p box {0 0 1 1} width 0.285} \
    bad_box   bad_box   {type n box {0 0 0.3 1} net VDD} \
    bad_name  {bad name} {type p} \
    again     good_p    {type n net VDD}]
foreach {case cell params} $cases {
    set failed [catch {pantile::gen::guardring $cell $params} message]
    set drawn [expr {$cell in [cellname list allcells]}]
    puts "result $case failed=$failed drawn=$drawn message=$message"
}

# what Magic holds of each good ring: the extent of each layer, what lies in
# the opening, and the ports with their use
foreach cell [dict keys $good] {
    load $cell
    foreach layer {psd nsd locali metal1 nwell} {
        puts "extent $cell $layer [pantile::gen::probe $layer -10 -10 10 10]"
        puts "opening $cell $layer [pantile::gen::probe $layer 0.005 0.005 0.995 0.995]"
    }
    set ports {}
    set index [port first]
    while {$index >= 0 && [llength $ports] < 10} {
        lappend ports [list [port $index name] [port $index use]]
        set next [port next $index]
        if {$next == $index} break
        set index $next
    }
    puts "ports $cell $ports"

    # every planned cut, probed just inside its own square
    set plan [pantile::gen::guardring_plan [pantile::gen::guardring_params [dict get $good $cell]]]
    set found 0
    set planned 0
    foreach shape [dict get $plan shapes] {
        lassign $shape layer llx lly urx ury
        if {$layer ni {psc nsc mcon}} continue
        incr planned
        set window [list [expr {$llx + 0.005}] [expr {$lly + 0.005}] [expr {$urx - 0.005}] [expr {$ury - 0.005}]]
        set seen [pantile::gen::probe $layer {*}$window]
        if {[llength $seen] == 4} {
            incr found
        }
    }
    puts "cuts $cell $found of $planned"
}
quit -noprompt
