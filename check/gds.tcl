# a GDSII stream reader: the structures of a library, and one structure
# flattened into rectangles and labels in um

namespace eval gds {
    variable names [dict create \
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR \
        8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH \
        16 XY 17 ENDEL 18 SNAME 19 COLROW 21 NODE 22 TEXTTYPE 23 PRESENTATION \
        25 STRING 26 STRANS 27 MAG 28 ANGLE 31 REFLIBS 32 FONTS 33 PATHTYPE \
        34 GENERATIONS 35 ATTRTABLE 38 ELFLAGS 41 BOXTYPE 42 PLEX 43 PROPATTR \
        44 PROPVALUE 45 BOX 48 BGNEXTN 49 ENDEXTN 55 LIBSECUR 56 SRFNAME]
}

# excess-64 base-16 real of eight bytes
proc gds::real8 {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {($whole & 0x00ffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

proc gds::records {data path} {
    variable names
    set records {}
    set offset 0
    set size [string length $data]
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "$path: stream ends inside a record header at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $offset + $length > $size} {
            error "$path: record at byte $offset has a length of $length bytes"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $datatype {
            0 {set value {}}
            1 - 2 {binary scan $body Su* value}
            3 {binary scan $body I* value}
            5 {
                set value {}
                for {set k 0} {$k + 8 <= [string length $body]} {incr k 8} {
                    lappend value [real8 [string range $body $k [expr {$k + 7}]]]
                }
            }
            6 {set value [string trimright $body "\0"]}
            default {error "$path: record at byte $offset has data type $datatype"}
        }
        if {$datatype == 2} {
            set value [lmap item $value {expr {$item >= 0x8000 ? $item - 0x10000 : $item}}]
        }
        set name [expr {[dict exists $names $type] ? [dict get $names $type] : "TYPE$type"}]
        lappend records [list $name $value]
        incr offset $length
        if {$name eq "ENDLIB"} {
            break
        }
    }
    return $records
}

# the library as a dict: unit (um per database unit) and structures, each a
# list of elements {kind key value ...}
proc gds::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no readable layout"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "$path: the layout is empty"
    }
    set records [records $data $path]
    if {[lindex $records 0 0] ne "HEADER"} {
        error "$path: not a GDSII stream (first record [lindex $records 0 0])"
    }
    if {[lindex $records end 0] ne "ENDLIB"} {
        error "$path: the stream has no ENDLIB, so it is cut short"
    }

    set unit ""
    set structures [dict create]
    set current ""
    set element {}
    foreach record $records {
        lassign $record name value
        switch -- $name {
            UNITS {set unit [expr {[lindex $value 1] * 1e6}]}
            BGNSTR {set current ""}
            STRNAME {
                set current $value
                dict set structures $current {}
            }
            ENDSTR {set current ""}
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$current eq ""} {
                    error "$path: $name outside a structure"
                }
                set element [list kind $name]
            }
            ENDEL {
                dict lappend structures $current $element
                set element {}
            }
            LAYER - DATATYPE - TEXTTYPE - WIDTH - XY - SNAME - COLROW - STRING - STRANS - MAG - ANGLE - PATHTYPE - BOXTYPE {
                dict set element $name $value
            }
        }
    }
    if {$unit eq "" || $unit <= 0} {
        error "$path: no UNITS record"
    }
    return [dict create unit $unit structures $structures]
}

# transforms are {a b c d e f}: x' = a x + b y + e, y' = c x + d y + f
proc gds::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
        [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
        [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]
}

proc gds::placement {element x y path} {
    set strans [expr {[dict exists $element STRANS] ? [lindex [dict get $element STRANS] 0] : 0}]
    set angle [expr {[dict exists $element ANGLE] ? [lindex [dict get $element ANGLE] 0] : 0.0}]
    set mag [expr {[dict exists $element MAG] ? [lindex [dict get $element MAG] 0] : 1.0}]
    if {abs($mag - 1.0) > 1e-9} {
        error "$path: [dict get $element SNAME] is placed at magnification $mag"
    }
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "$path: [dict get $element SNAME] is placed at $angle degrees"
    }
    set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    set flip [expr {$strans & 0x8000 ? -1 : 1}]
    list $cosine [expr {-$sine * $flip}] $sine [expr {$cosine * $flip}] $x $y
}

proc gds::apply {transform x y} {
    lassign $transform a b c d e f
    list [expr {$a * $x + $b * $y + $e}] [expr {$c * $x + $d * $y + $f}]
}

# a Manhattan polygon as rectangles, slab by slab
proc gds::rectangles {points path} {
    set count [expr {[llength $points] / 2}]
    set edges {}
    set ys {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "$path: a polygon has an edge that is not Manhattan, from ($x0, $y0) to ($x1, $y1)"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend ys $y0
    }
    set ys [lsort -real -unique $ys]
    set boxes {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -real $crossings]
        foreach {left right} $crossings {
            if {$right > $left} {
                lappend boxes [list $left $low $right $high]
            }
        }
    }
    return $boxes
}

# the transform of each placement of a subcell by an SREF or an AREF
proc gds::placements {structures parent element path} {
    set child [dict get $element SNAME]
    if {![dict exists $structures $child]} {
        error "$path: $parent places $child, which the stream does not hold"
    }
    if {[dict get $element kind] eq "SREF"} {
        lassign [dict get $element XY] x y
        return [list [placement $element $x $y $path]]
    }
    lassign [dict get $element COLROW] columns rows
    lassign [dict get $element XY] x0 y0 xc yc xr yr
    set found {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + $i * ($xc - $x0) / double($columns) + $j * ($xr - $x0) / double($rows)}]
            set y [expr {$y0 + $i * ($yc - $y0) / double($columns) + $j * ($yr - $y0) / double($rows)}]
            lappend found [placement $element $x $y $path]
        }
    }
    return $found
}

# every shape of a structure and its subcells in database units: shapes is a
# list of {layer datatype llx lly urx ury}, labels of {layer texttype x y text}
proc gds::flatten {library top path} {
    set structures [dict get $library structures]
    if {![dict exists $structures $top]} {
        error "$path: no structure named $top"
    }
    set shapes {}
    set labels {}
    set stack [list [list $top {1 0 0 1 0 0} 0]]
    while {[llength $stack]} {
        set stack [lassign $stack item]
        lassign $item name transform depth
        if {$depth > 50} {
            error "$path: structures nest more than 50 deep under $top"
        }
        foreach element [dict get $structures $name] {
            switch -- [dict get $element kind] {
                BOUNDARY {
                    set points {}
                    foreach {x y} [dict get $element XY] {
                        lappend points {*}[apply $transform $x $y]
                    }
                    foreach box [rectangles $points $path] {
                        lappend shapes [list [dict get $element LAYER] [dict get $element DATATYPE] \
                            {*}[lmap value $box {expr {round($value)}}]]
                    }
                }
                TEXT {
                    lassign [apply $transform {*}[lrange [dict get $element XY] 0 1]] x y
                    lappend labels [list [dict get $element LAYER] [dict get $element TEXTTYPE] \
                        [expr {round($x)}] [expr {round($y)}] [dict get $element STRING]]
                }
                SREF - AREF {
                    foreach placed [placements $structures $name $element $path] {
                        lappend stack [list [dict get $element SNAME] [compose $transform $placed] \
                            [expr {$depth + 1}]]
                    }
                }
                default {
                    error "$path: $name holds a [dict get $element kind] element, which this reader does not take"
                }
            }
        }
    }
    return [dict create shapes $shapes labels $labels]
}
