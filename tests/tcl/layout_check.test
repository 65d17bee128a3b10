package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root check layout.tcl]
set layout_scratch [file join $root build test layout_check]
file delete -force $layout_scratch
file mkdir $layout_scratch

# a small GDS writer; sizes are in nm, the database unit that Magic writes
proc layout_record {type datatype {values {}}} {
    switch -- $datatype {
        0 {set body ""}
        1 - 2 {set body [binary format S* $values]}
        3 {set body [binary format I* $values]}
        5 {set body [join [lmap value $values {layout_real8 $value}] ""]}
        6 {
            set body $values
            if {[string length $body] % 2} {append body "\0"}
        }
    }
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $datatype]$body
}

proc layout_real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    set mantissa $value
    while {$mantissa >= 1.0} {
        set mantissa [expr {$mantissa / 16.0}]
        incr exponent
    }
    while {$mantissa < 1.0 / 16.0} {
        set mantissa [expr {$mantissa * 16.0}]
        incr exponent -1
    }
    return [binary format W [expr {($exponent << 56) | round($mantissa * 2 ** 56)}]]
}

# a structure is a name and elements: {box LAYER DATATYPE x0 y0 x1 y1},
# {polygon LAYER DATATYPE x y x y ...}, {text LAYER TEXTTYPE x y STRING},
# {sref NAME x y angle flip}, {aref NAME columns rows x y dx dy}
proc layout_gds {path structures} {
    set data [layout_record 0 2 600][layout_record 1 2 [lrepeat 12 0]][layout_record 2 6 lib]
    append data [layout_record 3 5 {0.001 1e-09}]
    foreach {name elements} $structures {
        append data [layout_record 5 2 [lrepeat 12 0]][layout_record 6 6 $name]
        foreach element $elements {
            set rest [lassign $element kind]
            switch -- $kind {
                box {
                    lassign $rest layer datatype x0 y0 x1 y1
                    append data [layout_record 8 0][layout_record 13 2 $layer][layout_record 14 2 $datatype]
                    append data [layout_record 16 3 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
                }
                polygon {
                    set points [lassign $rest layer datatype]
                    append data [layout_record 8 0][layout_record 13 2 $layer][layout_record 14 2 $datatype]
                    append data [layout_record 16 3 [concat $points [lrange $points 0 1]]]
                }
                text {
                    lassign $rest layer texttype x y string
                    append data [layout_record 12 0][layout_record 13 2 $layer][layout_record 22 2 $texttype]
                    append data [layout_record 16 3 [list $x $y]][layout_record 25 6 $string]
                }
                sref {
                    lassign $rest child x y angle flip
                    append data [layout_record 10 0][layout_record 18 6 $child]
                    append data [layout_record 26 1 [expr {$flip ? 0x8000 : 0}]][layout_record 28 5 $angle]
                    append data [layout_record 16 3 [list $x $y]]
                }
                path {
                    set points [lassign $rest layer datatype width]
                    append data [layout_record 9 0][layout_record 13 2 $layer][layout_record 14 2 $datatype]
                    append data [layout_record 15 3 $width][layout_record 16 3 $points]
                }
                aref {
                    lassign $rest child columns rows x y dx dy
                    append data [layout_record 11 0][layout_record 18 6 $child]
                    append data [layout_record 19 2 [list $columns $rows]]
                    append data [layout_record 16 3 [list $x $y [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]]
                }
            }
            append data [layout_record 17 0]
        }
        append data [layout_record 7 0]
    }
    append data [layout_record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# ring, dummy and MIM unit of a clean layout, in nm; each case drops or
# changes some of them
proc layout_ring {{x0 0} {y0 0} {x1 4000} {y1 3000} {width 290} {layer {65 44}}} {
    lassign $layer l d
    list \
        [list box $l $d $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list box $l $d $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list box $l $d $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list box $l $d [expr {$x1 - $width}] $y0 $x1 $y1]
}

proc layout_clean {} {
    set elements [concat [layout_ring] [layout_ring 0 0 4000 3000 290 {94 20}]]
    lappend elements \
        {box 65 20 1500 1000 2500 1500} \
        {box 66 20 1900 800 2050 1700} \
        {box 69 20 5000 0 9000 4000} \
        {box 69 44 5100 100 5400 400} \
        {box 70 20 5000 0 9000 4000} \
        {text 70 5 8500 200 VSS} \
        {box 89 44 6000 1000 8000 3000}
    return $elements
}

set layout_features_clean {
    "ring p 0 0 4 3 0.29"
    "dummy centroid 1.9 1.0 2.05 1.5"
    "shield metal2 VSS 6 1 8 3"
}

# writes CELL.gds and CELL.features, returns the GDS path
proc layout_case {cell elements {features {}} {subcells {}}} {
    global layout_scratch layout_features_clean
    if {$features eq {}} {
        set features $layout_features_clean
    }
    set channel [open [file join $layout_scratch $cell.features] w]
    puts $channel "# $cell"
    puts $channel [join $features \n]
    close $channel
    layout_gds [file join $layout_scratch $cell.gds] [concat $subcells [list $cell $elements]]
}

# exit status and printed lines of the check
proc layout_run {args} {
    set status [catch {exec tclsh [file join $::root check layout.tcl] {*}$args} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

proc layout_findings {output} {
    lmap line [split $output \n] {
        if {[regexp {, \d+ findings$|^layout check:} $line]} continue
        set line
    }
}

proc layout_without {elements dropped} {
    lmap element $elements {
        if {$element eq $dropped} continue
        set element
    }
}

test layout-1 {a clean layout passes with its three features counted} -body {
    layout_run [layout_case clean [layout_clean]]
} -result {0 {clean: 1 rings, 1 dummies, 1 MIM units, 0 findings
layout check: 0 findings in 1 layouts}}

test layout-2 {a ring without its top side is open} -body {
    set elements [layout_without [layout_clean] {box 65 44 0 2710 4000 3000}]
    lassign [layout_run [layout_case no_top $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{no_top: ring p (0.000, 0.000)-(4.000, 3.000): no tap over (0.290, 2.710)-(3.710, 3.000), so the ring is open}}}

test layout-3 {a ring with a gap of one grid step is open} -body {
    set elements [layout_without [layout_clean] {box 65 44 0 0 4000 290}]
    lappend elements {box 65 44 0 0 2000 290} {box 65 44 2005 0 4000 290}
    lassign [layout_run [layout_case gap $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{gap: ring p (0.000, 0.000)-(4.000, 3.000): no tap over (2.000, 0.000)-(2.005, 0.290), so the ring is open}}}

test layout-4 {the same ring closed by an overlapping piece passes} -body {
    set elements [layout_without [layout_clean] {box 65 44 0 0 4000 290}]
    lappend elements {box 65 44 0 0 2000 290} {box 65 44 1995 0 4000 290}
    lindex [layout_run [layout_case overlap $elements]] 0
} -result 0

test layout-5 {a p ring whose implant has a gap of one grid step fails} -body {
    set elements [layout_without [layout_clean] {box 94 20 0 0 290 3000}]
    lappend elements {box 94 20 0 0 290 1500} {box 94 20 0 1505 290 3000}
    lassign [layout_run [layout_case no_implant $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{no_implant: ring p (0.000, 0.000)-(4.000, 3.000): no psdm over (0.000, 1.500)-(0.290, 1.505), so the ring is open}}}

test layout-6 {an n ring needs tap, n implant and n-well; without the well it fails} -body {
    set elements [concat [layout_ring] [layout_ring 0 0 4000 3000 290 {93 44}]]
    set features {"ring n 0 0 4 3 0.29"}
    set first [lindex [layout_run [layout_case n_no_well $elements $features]] 0]
    lappend elements {box 64 20 -180 -180 4180 3180}
    set second [lindex [layout_run [layout_case n_well $elements $features]] 0]
    list $first $second
} -result {1 0}

test layout-7 {a centroid dummy without its poly is missing} -body {
    set elements [layout_without [layout_clean] {box 66 20 1900 800 2050 1700}]
    lassign [layout_run [layout_case no_poly $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{no_poly: dummy finger of a centroid pair at (1.975, 1.250): no poly over (1.900, 1.000)-(2.050, 1.500)}}}

test layout-8 {a switch dummy without its diffusion is missing} -body {
    set elements [layout_without [layout_clean] {box 65 20 1500 1000 2500 1500}]
    set features [lreplace $layout_features_clean 1 1 "dummy switch 1.9 1.0 2.05 1.5"]
    lassign [layout_run [layout_case no_diff $elements $features]] code output
    list $code [layout_findings $output]
} -result {1 {{no_diff: dummy finger of a switch at (1.975, 1.250): no diff over (1.900, 1.000)-(2.050, 1.500)}}}

test layout-8b {a dummy resistor needs poly with the resistor marker over its body} -body {
    set elements [layout_clean]
    lappend elements {box 66 20 2500 700 2850 2300} {box 66 13 2500 900 2850 2100}
    set features [lreplace $layout_features_clean 1 1 "dummy resistor 2.5 0.9 2.85 2.1"]
    set clean [lindex [layout_run [layout_case resistor $elements $features]] 0]
    set elements [layout_without $elements {box 66 13 2500 900 2850 2100}]
    lappend elements {box 66 13 2500 900 2850 2095}
    lassign [layout_run [layout_case no_marker $elements $features]] code output
    list $clean $code [layout_findings $output]
} -result {0 1 {{no_marker: dummy resistor at (2.675, 1.500): no polyres over (2.500, 2.095)-(2.850, 2.100)}}}

test layout-9 {a poly finger one grid step narrower than the dummy fails} -body {
    set elements [layout_without [layout_clean] {box 66 20 1900 800 2050 1700}]
    lappend elements {box 66 20 1905 800 2050 1700}
    lindex [layout_run [layout_case narrow $elements]] 0
} -result 1

test layout-10 {a MIM unit without the shield under it fails} -body {
    set elements [layout_without [layout_clean] {box 69 20 5000 0 9000 4000}]
    lassign [layout_run [layout_case no_shield $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{no_shield: MIM unit (6.000, 1.000)-(8.000, 3.000): no metal2 shield over (6.000, 1.000)-(8.000, 3.000)}}}

test layout-11 {a shield one grid step short of the unit fails} -body {
    set elements [layout_without [layout_clean] {box 69 20 5000 0 9000 4000}]
    lappend elements {box 69 20 5000 0 7995 4000}
    lassign [layout_run [layout_case short_shield $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{short_shield: MIM unit (6.000, 1.000)-(8.000, 3.000): no metal2 shield over (7.995, 1.000)-(8.000, 3.000)}}}

test layout-12 {a shield without its tie to ground floats} -body {
    set elements [layout_without [layout_clean] {box 69 44 5100 100 5400 400}]
    lassign [layout_run [layout_case floating $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{floating: MIM unit (6.000, 1.000)-(8.000, 3.000): the metal2 shield under it is on no labelled net, not on VSS}}}

test layout-13 {a shield tied to another net fails and names that net} -body {
    set elements [layout_without [layout_clean] {text 70 5 8500 200 VSS}]
    lappend elements {text 70 5 8500 200 OUTP}
    lassign [layout_run [layout_case wrong_net $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{wrong_net: MIM unit (6.000, 1.000)-(8.000, 3.000): the metal2 shield under it is on OUTP, not on VSS}}}

test layout-14 {a via3 on a MIM plate reaches the plate, not the metal3 under it} -body {
    set elements [layout_without [layout_clean] {text 70 5 8500 200 VSS}]
    lappend elements {box 70 44 6500 1500 6800 1800} {box 71 20 6300 1300 7700 2700} {text 71 5 7000 2000 OUTP}
    lassign [layout_run [layout_case plate_via $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{plate_via: MIM unit (6.000, 1.000)-(8.000, 3.000): the metal2 shield under it is on no labelled net, not on VSS}}}

test layout-15 {a via3 off the plate joins metal3 and metal4} -body {
    set elements [layout_without [layout_clean] {text 70 5 8500 200 VSS}]
    lappend elements {box 70 44 8500 3500 8800 3800} {box 71 20 8400 3400 8900 3900} {text 71 5 8600 3600 VSS}
    lindex [layout_run [layout_case metal4_tie $elements]] 0
} -result 0

test layout-16 {a MIM plate that the feature list does not name fails} -body {
    set elements [layout_clean]
    lappend elements {box 89 44 10000 1000 12000 3000}
    lassign [layout_run [layout_case stray_plate $elements]] code output
    list $code [layout_findings $output]
} -result {1 {{stray_plate: MIM plate (10.000, 1.000)-(12.000, 3.000) is not a listed unit, so its shield is not known}}}

test layout-17 {a missing layout cannot be checked} -body {
    layout_run [file join $layout_scratch absent.gds]
} -match glob -result {2 {error: */absent.gds: no readable layout
layout check: 0 findings in 1 layouts, and layouts that could not be read}}

test layout-18 {an empty file is refused} -body {
    set path [file join $layout_scratch empty.gds]
    close [open $path w]
    layout_run $path
} -match glob -result {2 {error: */empty.gds: the layout is empty*}}

test layout-19 {a file that is not GDS is refused} -body {
    set path [file join $layout_scratch text.gds]
    set channel [open $path w]
    puts $channel "this is not a stream"
    close $channel
    lindex [layout_run $path] 0
} -result 2

test layout-20 {a stream cut short is refused} -body {
    set path [layout_case cut [layout_clean]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-8]
    close $channel
    layout_run $path
} -match glob -result {2 {error: *cut.gds: * cut short*}}

test layout-21 {a layout with no shapes is refused} -body {
    layout_run [layout_case bare {}]
} -match glob -result {2 {error: *bare.gds: bare holds no shapes*}}

test layout-22 {a layout without its feature list is refused} -body {
    set path [layout_case lonely [layout_clean]]
    file delete [file rootname $path].features
    layout_run $path
} -match glob -result {2 {error: *lonely.features: no readable feature list*}}

test layout-23 {garbled feature lines are refused, each with its line number} -body {
    set results {}
    foreach line {
        "ring p 0 0 4 3"
        "ring q 0 0 4 3 0.29"
        "ring p 0 0 4 3 2.0"
        "dummy centroid 1.9 1.0 NaN 1.5"
        "dummy capacitor 1.9 1.0 2.05 1.5"
        "shield metal3 VSS 6 1 8 3"
        "shield metal2 VSS 6 3 8 1"
        "guard p 0 0 4 3 0.29"
        "ring p \{0 0 4 3 0.29"
    } {
        lassign [layout_run [layout_case garbled [layout_clean] [list $line]]] code output
        lappend results $code [regexp {garbled.features:2: } $output]
    }
    set results
} -result {2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1}

test layout-24 {the worst status wins, in either order of the layouts} -body {
    set clean [layout_case clean [layout_clean]]
    set open [layout_case open [layout_without [layout_clean] {box 65 44 0 2710 4000 3000}]]
    set absent [file join $layout_scratch absent.gds]
    list \
        [lindex [layout_run $clean $open] 0] [lindex [layout_run $open $clean] 0] \
        [lindex [layout_run $open $absent] 0] [lindex [layout_run $absent $open] 0]
} -result {1 1 2 2}

test layout-25 {no layout given is an error} -body {
    layout_run
} -result {2 {layout check: no layout given}}

test layout-26 {UNITS reals decode to the values that a hand reading of their bytes gives} -body {
    list [gds::real8 [binary format H* 3E4189374BC6A7EF]] [gds::real8 [binary format H* 3944B82FA09B5A54]] \
        [gds::real8 [binary format H* 4110000000000000]] [gds::real8 [binary format H* C120000000000000]]
} -result {0.001 1e-9 1.0 -2.0}

test layout-27 {subcells are placed turned, mirrored and arrayed} -body {
    set path [layout_gds [file join $layout_scratch placed.gds] {
        unit {{box 66 20 0 0 100 50}}
        placed {
            {sref unit 1000 0 0 0}
            {sref unit 2000 0 90 0}
            {sref unit 3000 0 0 1}
            {sref unit 4000 0 90 1}
            {aref unit 2 3 0 1000 200 100}
        }
    }]
    set library [gds::read $path]
    lsort [lmap shape [dict get [gds::flatten $library placed $path] shapes] {lrange $shape 2 end}]
} -result {{0 1000 100 1050} {0 1100 100 1150} {0 1200 100 1250} {1000 0 1100 50} {1950 0 2000 100} {200 1000 300 1050} {200 1100 300 1150} {200 1200 300 1250} {3000 -50 3100 0} {4000 0 4050 100}}

test layout-28 {a U-shaped polygon becomes three rectangles} -body {
    gds::rectangles {0 0 300 0 300 200 200 200 200 100 100 100 100 200 0 200 0 0} test
} -result {{0 0 300 100} {0 100 100 200} {200 100 300 200}}

test layout-29 {a polygon with a slanted edge is refused} -body {
    gds::rectangles {0 0 100 0 50 100 0 0} test
} -returnCodes error -result {test: a polygon has an edge that is not Manhattan, from (100, 0) to (50, 100)}

test layout-30 {a ring drawn as one polygon with a slit passes} -body {
    set ring {polygon 65 44 0 0 4000 0 4000 3000 0 3000 0 1500 290 1500 290 2710 3710 2710 3710 290 290 290 290 1500 0 1500}
    set elements [concat [list $ring] [layout_ring 0 0 4000 3000 290 {94 20}]]
    lindex [layout_run [layout_case slit $elements {"ring p 0 0 4 3 0.29"}]] 0
} -result 0

test layout-31 {a placement of a structure that the stream does not hold is refused} -body {
    set path [layout_gds [file join $layout_scratch orphan.gds] {orphan {{sref absent 0 0 0 0}}}]
    gds::flatten [gds::read $path] orphan $path
} -returnCodes error -match glob -result {*orphan.gds: orphan places absent, which the stream does not hold}

test layout-32 {a placement at 45 degrees is refused} -body {
    set path [layout_gds [file join $layout_scratch turned.gds] {unit {{box 66 20 0 0 100 50}} turned {{sref unit 0 0 45 0}}}]
    gds::flatten [gds::read $path] turned $path
} -returnCodes error -match glob -result {*turned.gds: unit is placed at 45.0 degrees}

test layout-33 {a path element is refused, not skipped} -body {
    set path [layout_gds [file join $layout_scratch wire.gds] {wire {{path 68 20 140 0 0 1000 0}}}]
    lindex [layout_run $path] 0
} -result 2

file delete -force $layout_scratch
cleanupTests
