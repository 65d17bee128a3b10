package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set ccpair_magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# the case file runs in its own folder, which sees the project's generators
set ccpair_folder [file join $root build test magic ccpair]
file delete -force $ccpair_folder
file mkdir $ccpair_folder
file link -symbolic [file join $ccpair_folder gen] [file join $root gen]

set ccpair_here [pwd]
cd $ccpair_folder
set ccpair_status [catch {
    exec magic -dnull -noconsole -rcfile $ccpair_magicrc \
        [file join $root tests cases magic ccpair_parameters.tcl] < /dev/null 2>@1
} ccpair_output]
cd $ccpair_here

set ccpair_found [dict create]
foreach line [split $ccpair_output \n] {
    if {[regexp {^result (\S+) failed=(\d) drawn=(\d) ports=(.*) features=(\d+) message=(.*)$} $line \
            -> case failed drawn ports features message]} {
        dict set ccpair_found $case [list $failed $drawn $ports $features $message]
    }
}

test ccpair-magic-1 {Magic ran the case file to its end} -body {
    list $ccpair_status [dict size $ccpair_found]
} -result {0 7}

test ccpair-magic-2 {a good nfet pair is drawn with its six ports, one ring and four dummies} -body {
    dict get $ccpair_found good_pair
} -result {0 1 {B DA DB GA GB S} 5 {B DA DB GA GB S}}

test ccpair-magic-3 {a pfet pair over three rows is drawn with twelve dummies} -body {
    lrange [dict get $ccpair_found good_pfet] 0 3
} -result {0 1 {B DA DB GA GB S} 13}

test ccpair-magic-4 {a width under the model minimum draws no cell} -body {
    dict get $ccpair_found bad_width
} -result {1 0 {} 0 {ccpair: w = 0.41 um is below the model minimum 0.42 um}}

test ccpair-magic-5 {fingers that cannot be common-centroid draw no cell} -body {
    dict get $ccpair_found bad_pattern
} -result {1 0 {} 0 {ccpair: fingers = 6 makes 3 finger pairs of each device, which do not split evenly over rows = 2}}

test ccpair-magic-6 {rows out of the ring's reach draw no cell} -body {
    lrange [dict get $ccpair_found bad_reach] 0 3
} -result {1 0 {} 0}

test ccpair-magic-7 {an unknown parameter draws no cell} -body {
    lrange [dict get $ccpair_found bad_key] 0 3
} -result {1 0 {} 0}

test ccpair-magic-8 {a pair into a cell that exists stops} -body {
    dict get $ccpair_found again_pair
} -result {1 1 {} 0 {ccpair: cell good_pair already exists}}

unset ccpair_magicrc ccpair_folder ccpair_here ccpair_status ccpair_output ccpair_found
cleanupTests
