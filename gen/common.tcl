namespace eval pantile::gen {
    namespace export switch mimarray guardring ccpair resstring pnparray

    # smallest finger width that the kit's models bin, in um
    variable model_wmin [dict create nfet_01v8 0.42 pfet_01v8 0.42]

    # manufacturing grid, in um
    variable grid 0.005
}

# every key of the defaults present and not empty, and no other key
proc pantile::gen::require {generator defaults params} {
    if {[catch {dict size $params}]} {
        error "$generator: parameters must be a dictionary of name and value, got '$params'"
    }
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            error "$generator: unknown parameter '$key' (accepted: [join [dict keys $defaults] {, }])"
        }
    }
    foreach key [dict keys $defaults] {
        if {![dict exists $params $key] || [dict get $params $key] eq ""} {
            error "$generator: parameter $key is missing"
        }
    }
    return $params
}

# defaults, then the caller's values
proc pantile::gen::merge {generator defaults params} {
    if {[catch {dict size $params}]} {
        error "$generator: parameters must be a dictionary of name and value, got '$params'"
    }
    require $generator $defaults [dict merge $defaults $params]
}

proc pantile::gen::is_identifier {value} {
    regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value
}

proc pantile::gen::cell_name {generator cell} {
    if {![is_identifier $cell]} {
        error "$generator: cell name '$cell' is not a plain identifier"
    }
    return $cell
}

# decimal or infinite, which the bounds then refuse; string is double would
# also take 0x10 as 16 and NaN, which compares false with every bound
proc pantile::gen::number {generator name value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
            && ![regexp -nocase {^[+-]?inf(inity)?$} $value]} {
        error "$generator: $name = '$value' is not a number"
    }
    return $value
}

# a leading zero would make expr read the value as octal
proc pantile::gen::integer {generator name value} {
    if {![regexp {^[+-]?(0|[1-9][0-9]*)$} $value]} {
        error "$generator: $name = '$value' is not a whole number"
    }
    return $value
}

# inclusive bounds; an empty bound is open
proc pantile::gen::range {generator name value min max {unit ""} {what ""}} {
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    set label [expr {$what eq "" ? "" : "$what "}]
    if {$min ne "" && $value < $min} {
        error "$generator: $name = $value$suffix is below the ${label}minimum $min$suffix"
    }
    if {$max ne "" && $value > $max} {
        error "$generator: $name = $value$suffix is above the ${label}maximum $max$suffix"
    }
    return $value
}

# a length in um between inclusive bounds, on the grid
proc pantile::gen::length {generator name value min max {what ""}} {
    number $generator $name $value
    range $generator $name $value $min $max um $what
    ongrid $generator $name $value
    return $value
}

proc pantile::gen::count {generator name value min max} {
    integer $generator $name $value
    range $generator $name $value $min $max
    return [expr {$value}]
}

proc pantile::gen::choice {generator name value choices} {
    if {$value ni $choices} {
        error "$generator: $name = '$value' is not one of [join $choices {, }]"
    }
    return $value
}

# a length must sit on the manufacturing grid
proc pantile::gen::ongrid {generator name value} {
    variable grid
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$generator: $name = $value um is off the $grid um grid"
    }
    return $value
}

# model minimum width of a device, for the switch and its dummies alike
proc pantile::gen::device_width {generator name device width} {
    variable model_wmin
    range $generator $name $width [dict get $model_wmin $device] "" um "model"
}

proc pantile::gen::um {value} {
    format %.3f $value
}

# a parameter file holds one dictionary of name and value; lines that start
# with # are comments
proc pantile::gen::read_params {generator path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$generator: cannot read the parameter file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {![string match #* [string trimleft $line]]} {
            lappend lines $line
        }
    }
    set params [join $lines \n]
    if {[catch {dict size $params} size] || $size == 0} {
        error "$generator: $path does not hold a dictionary of name and value"
    }
    return $params
}

# mean row and mean column of every name in a grid given as a list of rows,
# in the order that the names first appear; names in skip do not count, and
# heights, when given, stand for the row indices
proc pantile::gen::centroids {grid {skip {}} {heights {}}} {
    set sums [dict create]
    set row 0
    foreach entries $grid {
        set y [expr {[llength $heights] ? [lindex $heights $row] : $row}]
        set column 0
        foreach name $entries {
            if {$name ni $skip} {
                if {![dict exists $sums $name]} {
                    dict set sums $name {0 0 0}
                }
                lassign [dict get $sums $name] count ysum xsum
                dict set sums $name [list [incr count] [expr {$ysum + $y}] [expr {$xsum + $column}]]
            }
            incr column
        }
        incr row
    }
    set found [dict create]
    dict for {name sum} $sums {
        lassign $sum count ysum xsum
        dict set found $name [list [expr {double($ysum) / $count}] [expr {double($xsum) / $count}]]
    }
    return $found
}
