package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench spice.tcl]
set spice_scratch [file join $root build test spice]
file delete -force $spice_scratch
file mkdir $spice_scratch

proc spice_file {name text} {
    set path [file join $::spice_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test spice-1 {numbers with and without a scale suffix} -body {
    lmap {text expected} {1.5 1.5 2k 2e3 3MEG 3e6 4m 4e-3 5u 5e-6 6n 6e-9 7p 7e-12 8f 8e-15 9a 9e-18 1e3 1e3 -2.5e-1u -2.5e-7} {
        expr {abs([spice::number $text] / $expected - 1.0) < 1e-12}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test spice-2 {NaN, words and an unknown suffix are not numbers} -body {
    lmap text {NaN abc 2x {}} {catch {spice::number $text}}
} -result {1 1 1 1}

test spice-3 {continuations join and comments drop, with the first line number kept} -body {
    spice::cards [spice_file cards.spice "* title\nR1 a b\n+ 10k ; note\n\nC1 a 0 1f \$ tail\n"]
} -result {{2 {R1 a b  10k}} {5 {C1 a 0 1f}}}

test spice-4 {a continuation before any card is refused} -body {
    spice::cards [spice_file early.spice "+ 10k\n"]
} -returnCodes error -match glob -result {*early.spice:1: continuation before any card}

test spice-5 {a subcircuit call gives its nodes, model and parameters} -body {
    set circuit [spice::subcircuit [spice_file one.spice ".subckt top A B\nX1 A B model W=2 l=3\n.ends\n"]]
    set element [lindex [dict get $circuit elements] 0]
    list [dict get $circuit name] [dict get $circuit ports] [dict get $element positional] [dict get $element values]
} -result {top {A B} {A B model} {w 2 l 3}}

test spice-6 {a node after a parameter is refused} -body {
    spice::subcircuit [spice_file late.spice ".subckt top A B\nX1 A W=2 B model\n.ends\n"]
} -returnCodes error -match glob -result {*late.spice:2: cannot read 'X1 A W=2 B model'}

test spice-6b {a subcircuit call with a model and no node is refused} -body {
    spice::subcircuit [spice_file bare_call.spice ".subckt top A B\nX1 model W=2\n.ends\n"]
} -returnCodes error -match glob -result {*bare_call.spice:2: cannot read 'X1 model W=2'}

test spice-7 {a card outside the subcircuit, a second subcircuit and a missing .ends are refused} -body {
    lmap text {
        "R1 a b 1\n.subckt top A\n.ends\n"
        ".subckt top A\n.ends\n.subckt two B\n.ends\n"
        ".subckt top A\nR1 A 0 1\n"
        "R1 a b 1\n"
    } {
        catch {spice::subcircuit [spice_file framing.spice [subst -nocommands -novariables $text]]} message
        regsub {^.*framing.spice} $message {} message
        set message
    }
} -result {{:1: 'R1 a b 1' lies outside the subcircuit} {:3: a second .subckt} {: .subckt top has no .ends} {:1: 'R1 a b 1' lies outside the subcircuit}}

test spice-8 {a missing file is refused} -body {
    spice::cards [file join $spice_scratch absent.spice]
} -returnCodes error -match glob -result {cannot read *absent.spice}

# parallel runs
set spice_deck "* a\nr1 1 0 1k\nv1 1 0 1\n.control\nop\nprint i(v1)\n.endc\n.end\n"
set spice_bad_deck "* b\nbad card here\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n.endc\n.end\n"

# the current line of each log
proc spice_currents {logs} {
    lmap {deck log} $logs {
        set channel [open $log]
        set text [read $channel]
        close $channel
        regexp -line {^i\(v1\) = (\S+)$} $text -> current
        set current
    }
}

test spice-9 {two decks run and give their logs by deck path} -body {
    set work [file join $spice_scratch run_two]
    set logs [spice::run_all [list [list [file join $work a] a $spice_deck] [list [file join $work b] b $spice_deck]] 2]
    list [expr {[lsort [dict keys $logs]] eq [list [file join $work a a.cir] [file join $work b b.cir]]}] \
        [expr {[dict get $logs [file join $work a a.cir]] eq [file join $work a a.log]}] \
        [spice_currents $logs]
} -result {1 1 {-1.00000e-03 -1.00000e-03}}

test spice-10 {a deck that ngspice fails on stops the call and is named} -body {
    set work [file join $spice_scratch run_bad]
    spice::run_all [list [list [file join $work good] good $spice_deck] [list [file join $work bad] bad $spice_bad_deck]] 2
} -returnCodes error -match glob -result {ngspice failed on *bad.cir (*), see *bad.log}

test spice-11 {the error names the failing deck and not the good one} -body {
    set work [file join $spice_scratch run_bad_first]
    catch {spice::run_all [list [list [file join $work bad] bad $spice_bad_deck] [list [file join $work good] good $spice_deck]] 2} message
    list [string match *bad.cir* $message] [string match *good.cir* $message]
} -result {1 0}

test spice-12 {two runs that write one deck path are refused} -body {
    set work [file join $spice_scratch run_twice]
    spice::run_all [list [list $work same $spice_deck] [list $work same $spice_deck]] 1
} -returnCodes error -match glob -result {two runs write *same.cir}

test spice-13 {zero cores are refused} -body {
    spice::run_all [list [list [file join $spice_scratch run_zero] a $spice_deck]] 0
} -returnCodes error -match glob -result {cores must be a whole number of at least 1, not '0'}

test spice-14 {a word for the cores is refused} -body {
    spice::run_all [list [list [file join $spice_scratch run_word] a $spice_deck]] x
} -returnCodes error -match glob -result {cores must be a whole number of at least 1, not 'x'}

test spice-15 {three decks on one core all run} -body {
    set work [file join $spice_scratch run_one_core]
    set logs [spice::run_all [lmap name {a b c} {list [file join $work $name] $name $spice_deck}] 1]
    list [dict size $logs] [spice_currents $logs]
} -result {3 {-1.00000e-03 -1.00000e-03 -1.00000e-03}}

# a run started before the refusal keeps its channel and its handler, which
# can fire inside a later call; the cleanup waits for it and closes it
test spice-16 {a repeated deck path is refused before any deck is written} -body {
    set work [file join $spice_scratch run_twice_early]
    catch {spice::run_all [list [list $work same $spice_deck] [list $work same $spice_deck]] 2} message
    list $message [glob -nocomplain -tails -directory $work *]
} -cleanup {
    if {[file exists [file join $work same.cir]]} {
        catch {vwait spice::finished}
        foreach channel $spice::finished {
            catch {close $channel}
        }
        set spice::finished {}
    }
} -match glob -result {{two runs write *same.cir} {}}

file delete -force $spice_scratch
cleanupTests
