package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root tests cases params sets.tcl]

# one Magic batch run over every set, in a scratch folder that sees the
# generators and the sets
proc params_magic {} {
    global root magicrc
    set folder [file join $root build test magic params]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder gen] [file join $root gen]
    file link -symbolic [file join $folder sets.tcl] [file join $root tests cases params sets.tcl]
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root tests cases magic params_agreement.tcl] < /dev/null 2>@1
    } output options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "magic did not run: $output"
    }
    return [list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $output]
}

# generator and case to {checked failed drawn check_message draw_message}
proc params_found {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^agreement (\S+) (\S+) checked=(\d) failed=(\d) drawn=(\d)$} $line -> generator name checked failed drawn]} {
            dict set found "$generator $name" [list $checked $failed $drawn {} {}]
        } elseif {[regexp {^(check|draw) (\S+) (\S+) ?(.*)$} $line -> kind generator name message]} {
            if {[dict exists $found "$generator $name"]} {
                set index [expr {$kind eq "check" ? 3 : 4}]
                dict set found "$generator $name" [lreplace [dict get $found "$generator $name"] $index $index $message]
            }
        }
    }
    return $found
}

lassign [params_magic] params_code params_output
set params_found [params_found $params_output]

test params_magic-1 {Magic ran every set and exited cleanly} -body {
    list $params_code [dict size $params_found] [expr {[llength $params_sets] / 4}]
} -result [list 0 [expr {[llength $params_sets] / 4}] [expr {[llength $params_sets] / 4}]]

test params_magic-2 {the check and the draw agree on every refusal, and a refusal draws nothing} -body {
    set disagree {}
    foreach {generator name params message} $params_sets {
        if {![dict exists $params_found "$generator $name"]} {
            lappend disagree "$generator $name: not run"
            continue
        }
        lassign [dict get $params_found "$generator $name"] checked failed drawn check_message draw_message
        if {$checked != $failed || $check_message ne $draw_message || $drawn == $failed} {
            lappend disagree "$generator $name: check '$check_message', draw '$draw_message', drawn $drawn"
        }
    }
    set disagree
} -result {}

test params_magic-3 {each set stops or passes in Magic as the tables give} -body {
    set wrong {}
    foreach {generator name params message} $params_sets {
        if {[lindex [dict get $params_found "$generator $name"] 4] ne $message} {
            lappend wrong "$generator $name"
        }
    }
    set wrong
} -result {}

# the combined limits and the review's sets, drawn
test params_magic-4 {the widest string is drawn and one grid step wider stops with no cell} -body {
    list [lrange [dict get $params_found {resstring opening_max}] 1 2] \
        [lrange [dict get $params_found {resstring opening_over}] 1 2] \
        [lrange [dict get $params_found {resstring opening_review}] 1 2]
} -result {{0 1} {1 0} {1 0}}

test params_magic-5 {a pair at the latch-up reach is drawn and one step past it stops with no cell} -body {
    lmap name {reach_n reach_n_past reach_p reach_p_past} {
        lrange [dict get $params_found [list ccpair $name]] 1 2
    }
} -result {{0 1} {1 0} {0 1} {1 0}}

test params_magic-6 {switch tap widths on the 0.005 um grid are drawn} -body {
    lmap name {tap_odd tap_odd_low tap_grid} {
        lrange [dict get $params_found [list switch $name]] 1 2
    }
} -result {{0 1} {0 1} {1 0}}

test params_magic-7 {a 0.6 um switch is drawn with its default dummies} -body {
    lmap name {dummy_default dummy_default_p} {
        lrange [dict get $params_found [list switch $name]] 1 2
    }
} -result {{0 1} {0 1}}

test params_magic-8 {four fingers are drawn and two stop with no cell} -body {
    lmap name {fingers_min fingers_two} {
        lrange [dict get $params_found [list ccpair $name]] 1 2
    }
} -result {{0 1} {1 0}}

test params_magic-9 {the largest set of every generator is drawn} -body {
    lmap generator {switch mimarray ccpair pnparray} {
        lrange [dict get $params_found [list $generator largest]] 1 2
    }
} -result {{0 1} {0 1} {0 1} {0 1}}

cleanupTests
