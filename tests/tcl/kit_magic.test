package require tcltest 2
namespace import ::tcltest::*

set kit_root [file normalize [file join [file dirname [info script]] .. ..]]

# the case file run by Magic in a scratch folder that sees the generators
proc kit_magic_run {} {
    global env kit_root
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set folder [file join $kit_root build test magic kit]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder gen] [file join $kit_root gen]
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $kit_root tests cases magic kit_device_far.tcl] < /dev/null 2>@1
    } output options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return $output
}

proc kit_magic_lines {output kind} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^$kind (.*)\$" $line -> rest]} {
            lappend found $rest
        }
    }
    return $found
}

set kit_output [kit_magic_run]
set kit_places [kit_magic_lines $kit_output kit]

# offset of the diffusion centre, both columns, both poly contacts and the half
# length, the same wherever the device is placed
test kit_magic-1 {an nfet reads back as at the origin out to the placement limit} -body {
    lsort -unique [lmap line $kit_places {
        if {[lindex $line 0] ne "nfet_01v8"} continue
        lrange $line 2 end
    }]
} -result {{0.3650 -0.2200 0.2200 0.6950 -0.6950 0.3650}}

test kit_magic-2 {a pfet reads back as at the origin out to the placement limit} -body {
    lsort -unique [lmap line $kit_places {
        if {[lindex $line 0] ne "pfet_01v8"} continue
        lrange $line 2 end
    }]
} -result {{0.5450 -0.2200 0.2200 0.7400 -0.7400 0.3650}}

test kit_magic-3 {every place was probed} -body {
    llength $kit_places
} -result 24

test kit_magic-4 {a box past the placement limit stops} -body {
    kit_magic_lines $kit_output limit
} -result {{110000.005 place_box: 110000.005 um is past the 110000 um that Magic places exactly} {-110000.005 place_box: -110000.005 um is past the 110000 um that Magic places exactly}}

rename kit_magic_run {}
rename kit_magic_lines {}
cleanupTests
