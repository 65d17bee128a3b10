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

test sampler_half_magic-7 {each size one grid step past its bound is refused} -body {
    set refused {}
    foreach {key value} {switch_w 0.44 switch_w 10.005 cb_side 1.995 cb_side 30.005 cw_side 1.995 cw_side 30.005} {
        set params [dict create switch_w 1.26 cb_side 5.5 cw_side 4.0]
        dict set params $key $value
        set text [join [lmap {name number} $params {string cat $name " " $number}] \n]\n
        lassign [half_draw past_$key$value $text] code lines gds
        lappend refused [list $key $value $code [string match "*$key = $value um*" [lindex $lines 0]] $gds]
    }
    set refused
} -result {{switch_w 0.44 1 1 0} {switch_w 10.005 1 1 0} {cb_side 1.995 1 1 0} {cb_side 30.005 1 1 0} {cw_side 1.995 1 1 0} {cw_side 30.005 1 1 0}}

test sampler_half_magic-8 {the narrowest switch and smallest well capacitor draw, under the lowest bootstrap capacitor that clears it} -body {
    lassign [half_draw at_bounds "switch_w 0.45\ncb_side 3.5\ncw_side 2.0\n"] code lines gds
    list $code $gds
} -result {0 1}

test sampler_half_magic-9 {a well capacitor one grid step too tall for the bootstrap capacitor's pin is refused} -body {
    lassign [half_draw too_tall "switch_w 1.26\ncb_side 3.5\ncw_side 2.01\n"] code lines gds
    list $code [string match {*cw_side = 2.01 um makes the well capacitor reach up to the pin*cb_side = 3.5 um*} [lindex $lines 0]] $gds
} -result {1 1 0}

cleanupTests
