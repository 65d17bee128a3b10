package require tcltest 2
namespace import ::tcltest::*

set half_root [file normalize [file join [file dirname [info script]] .. ..]]

# the half drawn in a folder of its own from the given parameter text: the
# exit code, the script's own lines, and whether the GDS was written
proc half_draw {name params} {
    global half_root env
    set folder [file join $half_root build test magic sampler_half $name]
    file delete -force $folder
    file mkdir [file join $folder layout]
    file link -symbolic [file join $folder gen] [file join $half_root gen]
    file copy [file join $half_root layout sampler_half.tcl] [file join $folder layout]
    set channel [open [file join $folder layout sampler_half.params] w]
    puts -nonewline $channel $params
    close $channel

    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc layout/sampler_half.tcl < /dev/null 2>@1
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
    set lines [lsearch -all -inline -glob [split $output \n] {sampler_half: *}]
    return [list $code $lines [file exists [file join $folder build gds sampler_half.gds]]]
}

set half_committed [read [set channel [open [file join $half_root layout sampler_half.params]]]]
close $channel

test sampler_half_magic-1 {the committed parameters draw the half} -body {
    lassign [half_draw committed $half_committed] code lines gds
    list $code $gds [regexp {^sampler_half: bbox } [lindex $lines 0]]
} -result {0 1 1}

test sampler_half_magic-2 {a wider switch and a larger bootstrap capacitor redraw without an edit} -body {
    lassign [half_draw larger "switch_w 2.52\ncb_side 8.0\ncw_side 5.0\n"] code lines gds
    list $code $gds
} -result {0 1}

test sampler_half_magic-3 {a missing size is refused before anything is drawn} -body {
    half_draw missing "switch_w 1.26\ncb_side 5.5\n"
} -result {1 {{sampler_half: layout/sampler_half.params has no cw_side}} 0}

test sampler_half_magic-4 {a switch narrower than the model allows is refused} -body {
    lassign [half_draw narrow "switch_w 0.3\ncb_side 5.5\ncw_side 4.0\n"] code lines gds
    list $code [regexp {switch_w = 0.3 um is below} [lindex $lines 0]] $gds
} -result {1 1 0}

test sampler_half_magic-5 {a capacitor side off the 0.005 um grid is refused} -body {
    lassign [half_draw off_grid "switch_w 1.26\ncb_side 5.501\ncw_side 4.0\n"] code lines gds
    list $code [string match {*cb_side*grid*} [lindex $lines 0]] $gds
} -result {1 1 0}

test sampler_half_magic-6 {a parameter file that is not a dictionary is refused} -body {
    lassign [half_draw garbled "switch_w\n"] code lines gds
    list $code [string match {*does not hold a dictionary*} [lindex $lines 0]] $gds
} -result {1 1 0}

cleanupTests
