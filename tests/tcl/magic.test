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
        if {[regexp {^result (\S+) failed=(\d) drawn=(\d) message=(.*)$} $line -> case failed drawn message]} {
            dict set found $case [list $failed $drawn $message]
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

test magic-7 {a mimarray is drawn into a new cell} -body {
    lrange [dict get $found good_mimarray] 0 1
} -result {0 1}

test magic-8 {a mimarray into a cell that exists stops} -body {
    dict get $found again_mimarray
} -result {1 1 {mimarray: cell good_mimarray already exists}}

test magic-9 {a switch into a cell that exists stops} -body {
    dict get $found again_switch
} -result {1 1 {switch: cell good_mimarray already exists}}

# a demo with a bad width in its parameter file must fail the build and write no GDS
test magic-5 {a demo with a bad width exits non-zero and writes no GDS} -body {
    set folder [scratch demo]
    file mkdir [file join $folder layout]
    file copy [file join $root layout switch_demo.tcl] [file join $folder layout]
    set channel [open [file join $root layout switch_demo.params]]
    set text [string map {{w 0.84} {w 0.41}} [read $channel]]
    close $channel
    set channel [open [file join $folder layout switch_demo.params] w]
    puts -nonewline $channel $text
    close $channel
    cd $folder
    lassign [run_magic layout/switch_demo.tcl] code output
    cd $here
    list $code [file exists [file join $folder build gds switch_demo.gds]] \
        [regexp {w = 0.41 um is below the model minimum 0.42 um} $output]
} -result {1 0 1}

# a checkout without one generator file must fail the build by name
test magic-6 {a demo whose library lacks a file exits non-zero and names the file} -body {
    set folder [file join $root build test magic missing]
    file delete -force $folder
    file mkdir [file join $folder gen] [file join $folder layout]
    foreach path [glob [file join $root gen *.tcl]] {
        if {[file tail $path] ne "switch.tcl"} {
            file copy $path [file join $folder gen]
        }
    }
    foreach name {switch_demo.tcl switch_demo.params} {
        file copy [file join $root layout $name] [file join $folder layout]
    }
    cd $folder
    lassign [run_magic layout/switch_demo.tcl] code output
    cd $here
    list $code [file exists [file join $folder build gds switch_demo.gds]] \
        [regexp {switch_demo: pantile: \S+/gen/switch.tcl is missing, so the generator library cannot load} $output]
} -result {1 0 1}

cleanupTests
