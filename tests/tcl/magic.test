package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# run a Magic batch script in a folder, return its exit code and output
proc run_magic {script} {
    global magicrc
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1
    } output options]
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

# a scratch folder that sees the project's generators
proc scratch {name} {
    global root
    set folder [file join $root build test magic $name]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder gen] [file join $root gen]
    return $folder
}

proc results {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^result (\S+) failed=(\d) drawn=(\d) message=(.*)$} $line -> cell failed drawn message]} {
            dict set found $cell [list $failed $drawn $message]
        }
    }
    return $found
}

set folder [scratch parameters]
set here [pwd]
cd $folder
lassign [run_magic [file join $root tests cases magic bad_parameters.tcl]] code output
cd $here
set found [results $output]

test magic-1 {a good switch is drawn} -body {
    lrange [dict get $found good_switch] 0 1
} -result {0 1}

test magic-2 {a 0.41 um switch stops in Magic and draws no cell} -body {
    dict get $found bad_switch
} -result {1 0 {switch: w = 0.41 um is below the model minimum 0.42 um}}

test magic-3 {a 0.41 um dummy stops in Magic and draws no cell} -body {
    dict get $found bad_dummy
} -result {1 0 {switch: dummy_w = 0.41 um is below the model minimum 0.42 um}}

test magic-4 {a MIM unit under the kit minimum stops in Magic and draws no cell} -body {
    dict get $found bad_mimarray
} -result {1 0 {mimarray: w = 1.995 um is below the kit minimum 2.0 um}}

# the demo script, copied with a bad width, must fail the build and write no GDS
test magic-5 {a demo script with a bad width exits non-zero and writes no GDS} -body {
    set folder [scratch demo]
    set text [string map {{w 0.84} {w 0.41}} [read [set channel [open [file join $root layout switch_demo.tcl]]]]]
    close $channel
    set channel [open [file join $folder switch_demo.tcl] w]
    puts -nonewline $channel $text
    close $channel
    cd $folder
    lassign [run_magic switch_demo.tcl] code output
    cd $here
    list $code [file exists [file join $folder build gds switch_demo.gds]] \
        [regexp {w = 0.41 um is below the model minimum 0.42 um} $output]
} -result {1 0 1}

cleanupTests
