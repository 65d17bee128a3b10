package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set pnparray_magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# a Magic batch script in a folder; its exit code and output
proc pnparray_run_magic {folder script} {
    global pnparray_magicrc
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $pnparray_magicrc $script < /dev/null 2>@1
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

# a scratch folder that sees the project's generators
proc pnparray_scratch {name} {
    global root
    set folder [file join $root build test magic pnparray $name]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder gen] [file join $root gen]
    return $folder
}

proc pnparray_lines {output pattern} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp $pattern $line -> key rest]} {
            dict set found $key $rest
        }
    }
    return $found
}

lassign [pnparray_run_magic [pnparray_scratch parameters] \
    [file join $root tests cases magic pnparray_parameters.tcl]] code output
set pnparray_found [pnparray_lines $output {^result (\S+) (.*)$}]
set pnparray_paint [pnparray_lines $output {^paint (\S+) (.*)$}]

test pnparray-magic-1 {the batch ran to its end} -body {
    list $code [dict size $pnparray_found] [dict size $pnparray_paint]
} -result {0 6 2}

test pnparray-magic-2 {a good array with the small emitter is drawn} -body {
    dict get $pnparray_found good_small
} -result {failed=0 drawn=1 message=good_small {E1 {metal2 11.370 3.415 11.870 3.735} E8 {metal2 11.370 8.995 11.870 9.315} B {metal2 0.000 5.275 0.500 5.595} C {metal1 0.500 0.000 11.370 0.360}}}

test pnparray-magic-3 {a good array with the large emitter is drawn} -body {
    string range [dict get $pnparray_found good_large] 0 [string length "failed=0 drawn=1"]-1
} -result {failed=0 drawn=1}

test pnparray-magic-4 {an emitter that the kit does not model stops and draws no cell} -body {
    dict get $pnparray_found bad_emitter
} -result {failed=1 drawn=0 message=pnparray: emitter = '1.0' is not one of 0.68, 3.40}

test pnparray-magic-5 {wells closer than the n-well rule stop and draw no cell} -body {
    dict get $pnparray_found bad_spacing
} -result {failed=1 drawn=0 message=pnparray: spacing = 1.265 um is below the n-well (nwell.2a) minimum 1.27 um}

test pnparray-magic-6 {a contact pitch under the cut rules stops and draws no cell} -body {
    dict get $pnparray_found bad_pitch
} -result {failed=1 drawn=0 message=pnparray: pitch = 0.355 um is below the minimum 0.36 um}

test pnparray-magic-7 {an array into a cell that exists stops} -body {
    dict get $pnparray_found again
} -result {failed=1 drawn=1 message=pnparray: cell good_small already exists}

# an n-well painted over the base would turn every device into a plain well
test pnparray-magic-8 {the base wells are the pnp layer, and no plain n-well is left} -body {
    lmap cell {good_small good_large} {
        regexp {^pnp=(\S+ \S+ \S+ \S+) nwell=$} [dict get $pnparray_paint $cell]
    }
} -result {1 1}

test pnparray-magic-9 {the pnp layer spans the nine wells of the plan} -body {
    regexp {^pnp=(\S+) (\S+) (\S+) (\S+) } [dict get $pnparray_paint good_small] -> llx lly urx ury
    lmap value [list $llx $lly $urx $ury] {format %.3f $value}
} -result {0.990 0.490 10.880 10.380}

# a demo with a bad value in its parameter file must fail the build and write no GDS
test pnparray-magic-10 {a demo with an emitter of no model exits non-zero and writes no GDS} -body {
    set folder [pnparray_scratch demo]
    file mkdir [file join $folder layout]
    file copy [file join $root layout pnparray_demo.tcl] [file join $folder layout]
    set channel [open [file join $root layout pnparray_demo.params]]
    set text [string map {{emitter 0.68} {emitter 0.70}} [read $channel]]
    close $channel
    set channel [open [file join $folder layout pnparray_demo.params] w]
    puts -nonewline $channel $text
    close $channel
    lassign [pnparray_run_magic $folder layout/pnparray_demo.tcl] code output
    list $code [file exists [file join $folder build gds pnparray_demo.gds]] \
        [regexp {pnparray_demo: pnparray: emitter = '0.70' is not one of 0.68, 3.40} $output]
} -result {1 0 1}

test pnparray-magic-11 {the demo draws and writes its GDS and its ring features} -body {
    set folder [pnparray_scratch good_demo]
    file mkdir [file join $folder layout]
    foreach name {pnparray_demo.tcl pnparray_demo.params} {
        file copy [file join $root layout $name] [file join $folder layout]
    }
    lassign [pnparray_run_magic $folder layout/pnparray_demo.tcl] code output
    set channel [open [file join $folder build gds pnparray_demo.features]]
    set rings [lsearch -all -inline [split [read $channel] \n] {ring *}]
    close $channel
    list $code [expr {[file size [file join $folder build gds pnparray_demo.gds]] > 0}] \
        [llength [lsearch -all $rings {ring n *}]] [llength [lsearch -all $rings {ring p *}]]
} -result {0 1 9 1}

foreach name {run_magic scratch lines} {
    rename pnparray_$name {}
}
cleanupTests
