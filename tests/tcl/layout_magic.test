package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set planted_folder [file join $root build test magic layout]
file delete -force $planted_folder
file mkdir $planted_folder
file link -symbolic [file join $planted_folder gen] [file join $root gen]

set planted_here [pwd]
cd $planted_folder
set planted_status [catch {
    exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $root tests cases layout planted.tcl] < /dev/null 2>@1
} planted_output]
cd $planted_here

# the check's exit code and its finding lines for one drawn cell
proc planted_check {cell} {
    global root planted_folder
    if {[string match switch* $cell]} {
        set params [list switch [file join $root layout switch_demo.params]]
    } else {
        set params [list mimarray [file join $planted_folder array.params]]
    }
    set status [catch {exec /usr/bin/python3 [file join $root check layout.py] \
        --cell [file join $planted_folder $cell.gds] {*}$params} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set findings [lmap line [split $output \n] {
        if {![string match "$cell: *" $line] || [regexp {, \d+ findings$} $line]} continue
        string range $line [string length "$cell: "] end
    }]
    return [list $code $findings]
}

test layout-magic-1 {Magic draws the planted cells} -body {
    list $planted_status [lsort [glob -nocomplain -tails -directory $planted_folder *.gds]]
} -result {0 {array_clean.gds array_shield.gds switch_clean.gds switch_dummy.gds switch_ring.gds}}

test layout-magic-2 {the demo switch and a small array as drawn are clean} -body {
    list [planted_check switch_clean] [planted_check array_clean]
} -result {{0 {}} {0 {}}}

test layout-magic-3 {a switch without its source-side dummy fails} -body {
    planted_check switch_dummy
} -result {1 {{dummy finger of a switch at (3.570, 1.770): no poly over (3.495, 1.560)-(3.645, 1.980)} {dummy finger of a switch at (3.570, 1.770): no diff over (3.495, 1.560)-(3.645, 1.980)} {dummy fingers of a switch: 1 drawn beside 1 active, 2 from the parameters (nf 1, one dummy each side)}}}

test layout-magic-4 {a switch ring cut by one grid step is open, so no channel lies in a closed ring} -body {
    planted_check switch_ring
} -result {1 {{ring p (0.000, 0.000)-(4.720, 3.540): bottom side: no tap over (2.000, 0.000)-(2.005, 0.290), so the ring is open} {nfet channel at (1.075, 1.560)-(1.225, 1.980) lies in no closed p ring} {nfet channel at (3.495, 1.560)-(3.645, 1.980) lies in no closed p ring} {nfet channel at (2.285, 1.350)-(2.435, 2.190) lies in no closed p ring} {closed p rings: 0 drawn, 1 from the parameters}}}

test layout-magic-5 {an array with the shield cut away under one unit fails} -body {
    planted_check array_shield
} -result {1 {{MIM unit (0.300, 4.710)-(2.300, 6.710): no metal2 shield over (0.300, 4.710)-(2.300, 6.710)}}}

cleanupTests
