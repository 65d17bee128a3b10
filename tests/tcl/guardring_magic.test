package require tcltest 2
namespace import ::tcltest::*

set guardring_root [file normalize [file join [file dirname [info script]] .. ..]]

# a Magic batch script run in a folder of its own: the exit code and output
proc guardring_magic {folder script} {
    global env
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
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

proc guardring_scratch {name} {
    global guardring_root
    set folder [file join $guardring_root build test magic guardring $name]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder gen] [file join $guardring_root gen]
    return $folder
}

# lines of the case file: the first word, the case, then the rest
proc guardring_lines {output kind} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^$kind (\\S+) (.*)\$" $line -> name rest]} {
            dict lappend found $name $rest
        }
    }
    return $found
}

lassign [guardring_magic [guardring_scratch parameters] \
    [file join $guardring_root tests cases magic guardring_parameters.tcl]] guardring_code guardring_output
set guardring_results [guardring_lines $guardring_output result]

test guardring_magic-1 {the case file runs to its end} -body {
    list $guardring_code [llength [dict keys $guardring_results]]
} -result {0 6}

test guardring_magic-2 {a good p ring is drawn with its pin} -body {
    dict get $guardring_results good_p
} -result {{failed=0 drawn=1 message=good_p {VSS {metal1 -0.290 -0.290 1.290 0.000}}}}

test guardring_magic-3 {a good n ring is drawn with its pin} -body {
    dict get $guardring_results good_n
} -result {{failed=0 drawn=1 message=good_n {VDD {metal1 -0.290 -0.290 1.290 0.000}}}}

test guardring_magic-4 {a ring too narrow stops in Magic and draws no cell} -body {
    dict get $guardring_results bad_width
} -result {{failed=1 drawn=0 message=guardring: width = 0.285 um is below the minimum 0.29 um}}

test guardring_magic-5 {an opening too narrow stops in Magic and draws no cell} -body {
    dict get $guardring_results bad_box
} -result {{failed=1 drawn=0 message=guardring: box width = 0.300 um is below the minimum 0.5 um}}

test guardring_magic-6 {a cell name that is no identifier draws nothing} -body {
    dict get $guardring_results bad_name
} -result {{failed=1 drawn=0 message=guardring: cell name 'bad name' is not a plain identifier}}

test guardring_magic-7 {a ring into a cell that exists stops} -body {
    dict get $guardring_results again
} -result {{failed=1 drawn=1 message=guardring: cell good_p already exists}}

test guardring_magic-8 {the p ring is p tap, li and metal1 to its outer edge, with nothing in the opening} -body {
    set extents [guardring_lines $guardring_output extent]
    set openings [guardring_lines $guardring_output opening]
    lmap layer {psd nsd locali metal1 nwell} {
        list $layer [lmap line [dict get $extents good_p] {
            if {[lindex $line 0] ne $layer} continue
            lrange $line 1 end
        }] [lmap line [dict get $openings good_p] {
            if {[lindex $line 0] ne $layer} continue
            lrange $line 1 end
        }]
    }
} -result {{psd {{-0.29 -0.29 1.29 1.29}} {{}}} {nsd {{}} {{}}} {locali {{-0.29 -0.29 1.29 1.29}} {{}}} {metal1 {{-0.29 -0.29 1.29 1.29}} {{}}} {nwell {{}} {{}}}}

test guardring_magic-9 {the n ring is n tap in an n-well 0.18 um larger, which fills the opening} -body {
    set extents [guardring_lines $guardring_output extent]
    set openings [guardring_lines $guardring_output opening]
    lmap layer {psd nsd nwell} {
        list $layer [lmap line [dict get $extents good_n] {
            if {[lindex $line 0] ne $layer} continue
            lrange $line 1 end
        }] [lmap line [dict get $openings good_n] {
            if {[lindex $line 0] ne $layer} continue
            lrange $line 1 end
        }]
    }
} -result {{psd {{}} {{}}} {nsd {{-0.29 -0.29 1.29 1.29}} {{}}} {nwell {{-0.47 -0.47 1.47 1.47}} {{0.005 0.005 0.995 0.995}}}}

test guardring_magic-10 {each ring has its one port, used as ground or power} -body {
    guardring_lines $guardring_output ports
} -result {good_p {{{VSS ground}}} good_n {{{VDD power}}}}

test guardring_magic-11 {Magic holds every planned licon and mcon} -body {
    guardring_lines $guardring_output cuts
} -result {good_p {{20 of 20}} good_n {{20 of 20}}}

# a demo with a bad ring width must fail the build and write no GDS
test guardring_magic-12 {the demo with a ring too narrow exits non-zero and writes no GDS} -body {
    set folder [guardring_scratch demo]
    file mkdir [file join $folder layout]
    file copy [file join $guardring_root layout guardring_demo.tcl] [file join $folder layout]
    set channel [open [file join $guardring_root layout guardring_demo.params]]
    set text [read $channel]
    close $channel
    set changed [regsub {(type n box \{[^\}]*\}) width 0.29} $text {\1 width 0.285} text]
    set channel [open [file join $folder layout guardring_demo.params] w]
    puts -nonewline $channel $text
    close $channel
    lassign [guardring_magic $folder layout/guardring_demo.tcl] code output
    list $changed $code [file exists [file join $folder build gds guardring_demo.gds]] \
        [regexp {guardring_demo: guardring: width = 0.285 um is below the minimum 0.29 um} $output]
} -result {1 1 0 1}

test guardring_magic-13 {the demo as committed draws its GDS and both ring features} -body {
    set folder [guardring_scratch demo_good]
    file mkdir [file join $folder layout]
    foreach name {guardring_demo.tcl guardring_demo.params} {
        file copy [file join $guardring_root layout $name] [file join $folder layout]
    }
    lassign [guardring_magic $folder layout/guardring_demo.tcl] code output
    set channel [open [file join $folder build gds guardring_demo.features]]
    set features [lsearch -all -inline -not -glob [split [string trim [read $channel]] \n] #*]
    close $channel
    list $code [file exists [file join $folder build gds guardring_demo.gds]] $features
} -result {0 1 {{ring p -0.290 -0.290 1.690 2.690 0.290 0.360} {ring n 2.210 -0.290 4.190 2.690 0.290 0.360}}}

foreach name {guardring_magic guardring_scratch guardring_lines} {
    rename $name {}
}
unset guardring_root guardring_code guardring_output guardring_results
cleanupTests
