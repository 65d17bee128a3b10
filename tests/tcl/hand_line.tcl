# the least-squares line of ys against xs, worked out apart from track::fit:
# returns sqrt(intercept / slope), the bandwidth that the line reads
proc hand_line_bandwidth {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "hand line: need two or more points with one y each, found [llength $xs] and [llength $ys]"
    }
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set top 0.0
    set bottom 0.0
    foreach x $xs y $ys {
        set top [expr {$top + ($x - $mean_x) * ($y - $mean_y)}]
        set bottom [expr {$bottom + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$top / $bottom}]
    return [expr {sqrt(($mean_y - $slope * $mean_x) / $slope)}]
}
