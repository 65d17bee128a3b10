package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# a Magic batch run in a scratch folder that sees the generators; exit code and output
proc resstring_magic {script} {
    global root magicrc
    set folder [file join $root build test magic resstring]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder gen] [file join $root gen]
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1
    } output options]
    cd $here
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        set code [lindex $error end]
    }
    return [list $code $output]
}

proc resstring_results {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^result (\S+) failed=(\d) drawn=(\d) message=(.*)$} $line -> case failed drawn message]} {
            dict set found $case [list $failed $drawn $message]
        }
    }
    return $found
}

lassign [resstring_magic [file join $root tests cases magic resstring_parameters.tcl]] resstring_code resstring_output
set resstring_found [resstring_results $resstring_output]

test resstring-magic-1 {a good string is drawn} -body {
    lrange [dict get $resstring_found good_string] 0 1
} -result {0 1}

test resstring-magic-2 {a width of no kit stops in Magic and draws no cell} -body {
    dict get $resstring_found bad_width
} -result {1 0 {resstring: width = 0.34 um is not one of the kit widths 0.35, 0.69, 1.41, 2.85, 5.73 um}}

test resstring-magic-3 {a segment under the kit length stops in Magic and draws no cell} -body {
    dict get $resstring_found bad_length
} -result {1 0 {resstring: length = 0.505 um is below the kit (P+ poly.1a) minimum 0.51 um}}

test resstring-magic-4 {no segment stops in Magic and draws no cell} -body {
    dict get $resstring_found bad_segments
} -result {1 0 {resstring: segments = 0 is below the minimum 1}}

test resstring-magic-5 {a string into a cell that exists stops} -body {
    dict get $resstring_found again_string
} -result {1 1 {resstring: cell good_string already exists}}

test resstring-magic-6 {the good string has its taps and B as ports, in order} -body {
    regexp -line -inline {^ports .*$} $resstring_output
} -result {{ports T0 T1 T2 T3 B}}

test resstring-magic-7 {three segments and two dummies are painted as xhrpoly} -body {
    regexp -line -inline {^bodies .*$} $resstring_output
} -result {{bodies 0.77 2.93 4.44 6.83}}

test resstring-magic-8 {the ring and both dummies are written as features} -body {
    list [regexp -line -inline {^features .*$} $resstring_output] $resstring_code
} -result {{{features 3}} 0}

cleanupTests
