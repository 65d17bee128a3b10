package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen pantile.tcl]

# load a library in a fresh interpreter; status and message
proc load_library {path} {
    set child [interp create]
    set status [catch {$child eval [list source $path]} message]
    set commands [$child eval {info commands pantile::gen::*}]
    interp delete $child
    return [list $status $message $commands]
}

# a copy of gen/ without one file
proc broken_copy {missing} {
    global root
    set folder [file join $root build test pantile $missing]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $root gen *.tcl]] {
        if {[file tail $path] ne $missing} {
            file copy $path $folder
        }
    }
    return $folder
}

proc write_case {name text} {
    global root
    set folder [file join $root build test pantile params]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test pantile-load-1 {the library loads whole} -body {
    lassign [load_library [file join $root gen pantile.tcl]] status message commands
    list $status [lmap name {switch mimarray paint_plan kit_device read_params} {
        expr {"::pantile::gen::$name" in $commands}
    }]
} -result {0 {1 1 1 1 1}}

test pantile-load-2 {a missing generator file stops the load and is named} -body {
    set folder [broken_copy mimarray.tcl]
    lassign [load_library [file join $folder pantile.tcl]] status message
    list $status $message
} -result [list 1 "pantile: [file join $root build test pantile mimarray.tcl mimarray.tcl] is missing, so the generator library cannot load"]

test pantile-load-3 {a missing drawing layer stops the load before any generator} -body {
    set folder [broken_copy draw.tcl]
    lassign [load_library [file join $folder pantile.tcl]] status message commands
    list $status [string match "*draw.tcl is missing*" $message] [expr {"::pantile::gen::switch" in $commands}]
} -result {1 1 0}

test pantile-params-1 {a parameter file with comments} -body {
    pantile::gen::read_params switch [write_case good.params "# a comment\nw 0.84\n  # indented\nnf 2\n"]
} -result "w 0.84\nnf 2\n"

test pantile-params-2 {a missing parameter file} -body {
    pantile::gen::read_params switch [file join $root build test pantile params absent.params]
} -returnCodes error -result "switch: cannot read the parameter file [file join $root build test pantile params absent.params]"

test pantile-params-3 {a parameter file with a value missing} -body {
    set path [write_case odd.params "w 0.84\nnf\n"]
    pantile::gen::read_params switch $path
} -returnCodes error -match glob -result "switch: *odd.params does not hold a dictionary of name and value"

test pantile-params-4 {a parameter file with an open brace} -body {
    set path [write_case brace.params "map \{\{A B\}\n"]
    pantile::gen::read_params mimarray $path
} -returnCodes error -match glob -result "mimarray: *brace.params does not hold a dictionary of name and value"

test pantile-params-5 {a parameter file of comments only} -body {
    set path [write_case empty.params "# nothing\n"]
    pantile::gen::read_params mimarray $path
} -returnCodes error -match glob -result "mimarray: *empty.params does not hold a dictionary of name and value"

test pantile-params-6 {a folder is no parameter file} -body {
    pantile::gen::read_params switch [file join $root layout]
} -returnCodes error -result "switch: cannot read the parameter file [file join $root layout]"

test pantile-params-7 {the demo parameter files pass their generators' checks} -body {
    set switch [pantile::gen::read_params switch [file join $root layout switch_demo.params]]
    set mimarray [pantile::gen::read_params mimarray [file join $root layout mimarray_demo.params]]
    pantile::gen::switch_params $switch
    pantile::gen::mimarray_params $mimarray
    list [dict get $switch w] [dict get $mimarray w] [llength [dict get $mimarray map]]
} -result {0.84 2.1 4}

rename load_library {}
rename broken_copy {}
rename write_case {}
test pantile-number-1 {numbers are decimal, with or without a fraction and an exponent, or infinite} -body {
    lmap value {0.84 -1 +2. .5 1e-3 2.5E+2 Inf -infinity} {pantile::gen::number test x $value}
} -result {0.84 -1 +2. .5 1e-3 2.5E+2 Inf -infinity}

test pantile-number-2 {hex, NaN, padding and words are not numbers} -body {
    lmap value {0x10 NaN { 1.0} 1.0. 1,5 abc {}} {
        catch {pantile::gen::number test x $value} message
        set message
    }
} -result {{test: x = '0x10' is not a number} {test: x = 'NaN' is not a number} {test: x = ' 1.0' is not a number} {test: x = '1.0.' is not a number} {test: x = '1,5' is not a number} {test: x = 'abc' is not a number} {test: x = '' is not a number}}

test pantile-integer-1 {whole numbers are decimal, and a leading zero is refused} -body {
    list [lmap value {0 7 -3 64} {pantile::gen::integer test n $value}] \
        [lmap value {08 0x10 2.0 1e2 {}} {catch {pantile::gen::integer test n $value}}]
} -result {{0 7 -3 64} {1 1 1 1 1}}

cleanupTests
