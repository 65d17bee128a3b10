#!/usr/bin/env tclsh
# ngspice takes every > in a shell line as its own redirection, so the post
# script of a bench is run from here and its output kept in post.log; a missing
# figure leaves no data file, so CACE stops on that run

source [file join [file dirname [file dirname [file normalize [info script]]]] bench spice.tcl]

namespace eval figures {}

proc figures::read_values {text values} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc figures::post {script} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        set ::env(SIGNOFF_DIR) [pwd]
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set status [catch {exec tclsh [file join $root $script] 2>@1} output]
    set file [open post.log w]
    puts $file $output
    close $file
    if {$status} {
        error "$script failed, see [file join [pwd] post.log]"
    }
    return $output
}

proc figures::main {arguments} {
    set arguments [lassign $arguments data]
    if {$data eq ""} {
        error "usage: figures.tcl DATA ?-file PATH? ?-env FILE? ?-set NAME=VALUE? ?-post SCRIPT? NAME SCALE ..."
    }
    file delete $data
    set values [dict create]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -file {set values [read_values [spice::text_of $value] $values]}
            -env {
                foreach line [split [spice::text_of $value] \n] {
                    if {[regexp {^export\s+(\w+)=(.*)$} $line -> name setting]} {
                        set ::env($name) $setting
                    }
                }
            }
            -set {
                regexp {^(\w+)=(.*)$} $value -> name setting
                set ::env($name) $setting
            }
            -post {set values [read_values [post $value] $values]}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] == 0 || [llength $arguments] % 2} {
        error "give each figure as NAME SCALE"
    }
    set row {}
    foreach {name scale} $arguments {
        if {![dict exists $values $name]} {
            error "no figure $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "figure $name is '$value', not a number"
        }
        lappend row [format %.10g [expr {$value * $scale}]]
    }
    set file [open $data w]
    puts $file [join $row " "]
    close $file
}

if {[catch {figures::main $argv} message]} {
    puts stderr "figures: $message"
    exit 2
}
