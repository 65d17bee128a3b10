# usage: tclsh check/params.tcl GENERATOR PARAMS
# prints the values that the layout check counts from, one "name value" a
# line, after the generator's own parameter check and defaults

source [file join [file dirname [file dirname [file normalize [info script]]]] gen pantile.tcl]

proc check_params {generator path} {
    set params [pantile::gen::read_params $generator $path]
    switch -- $generator {
        switch {set keys {device nf}}
        ccpair {set keys {device fingers rows dummies}}
        resstring {set keys {segments}}
        mimarray {set keys {rows columns dummies}}
        pnparray {set keys {}}
        guardring {
            if {![dict exists $params rings]} {
                error "guardring: $path has no rings"
            }
            set types [lmap ring [dict get $params rings] {
                dict get [pantile::gen::guardring_params $ring] type
            }]
            return [list rings $types]
        }
        default {
            error "no counts are known for cells of the generator '$generator'"
        }
    }
    set checked [pantile::gen::${generator}_params $params]
    set lines {}
    foreach key $keys {
        lappend lines $key [dict get $checked $key]
    }
    return $lines
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh check/params.tcl GENERATOR PARAMS"
    exit 2
}
if {[catch {check_params {*}$argv} lines]} {
    puts stderr $lines
    exit 2
}
foreach {key value} $lines {
    puts "$key $value"
}
