package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench extracted_half.tcl]

exec make -s -C $root build/netlist/sampler.spice build/netlist/tb_track.spice build/netlist/tb_droop.spice

namespace eval extracted_test {
    variable root $::root
    variable script [file join $root bench extracted_half.tcl]
    variable scratch [file join $root build test extracted_half]
    variable header ".subckt sampler_half VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF"
}
file delete -force $extracted_test::scratch
file mkdir $extracted_test::scratch

proc extracted_test::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# the schematic's own sampler_half with cards added before its .ends
proc extracted_test::standin {name added} {
    variable root
    set half [extracted::find_half [file join $root build netlist sampler.spice]]
    set lines [split [spice::text_of [file join $root build netlist sampler.spice]] \n]
    set block [lrange $lines [dict get $half first]-1 [dict get $half last]-2]
    write $name "* stand-in for the extracted half\n[join $block \n]\n$added.ends sampler_half\n"
}

# exit status and output of the script, which writes its decks only
proc extracted_test::run {netlist work} {
    variable script
    set status 0
    if {[catch {exec tclsh $script -simulate 0 -work $work $netlist 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

proc extracted_test::femto {sums} {
    set result {}
    dict for {pair farads} $sums {
        lappend result [join $pair -] [format %.4f [expr {$farads * 1e15}]]
    }
    return $result
}

# every sampler_half card of a file, and the file without that block
proc extracted_test::split_half {path} {
    set half [extracted::find_half $path]
    set lines [split [spice::text_of $path] \n]
    set rest [concat [lrange $lines 0 [dict get $half first]-2] [lrange $lines [dict get $half last] end]]
    set cards {}
    foreach card [dict get $half cards] {
        lappend cards [lindex $card 1]
    }
    list $cards [join $rest \n]
}

# coupling sums

test extracted-half-1 {capacitors between two nets add up in both orders of their terminals, with pieces of an RC net} -body {
    set path [extracted_test::write small.spice "* small
$extracted_test::header
C0 IN OUT 0.5f
C1 OUT IN 5e-16
cl in out 0.2f
C3 IN__2 OUT 1e-16
C4 INX OUT 0.25f
C5 OUT INX__1 0.05f
C6 INX IN 0.125f
C7 IN VSS 3f
C8 OUT VDD 2f
C9 INX G 0.7f
R0 IN OUT 1k
.ends
"]
    extracted_test::femto [extracted::coupling [extracted::read_extracted $path] $extracted::pairs $path]
} -result {IN-OUT 1.3000 INX-OUT 0.3000 IN-INX 0.1250}

test extracted-half-2 {nets without a capacitor between them read zero, and only the named pairs are summed} -body {
    set path [extracted_test::write ground_only.spice "$extracted_test::header\nC0 IN VSS 1f\nC1 OUT VSS 1f\nC2 G BP 4f\n.ends\n"]
    extracted_test::femto [extracted::coupling [extracted::read_extracted $path] $extracted::pairs $path]
} -result {IN-OUT 0.0000 INX-OUT 0.0000 IN-INX 0.0000}

test extracted-half-3 {the script prints the coupling of each pair} -body {
    set path [extracted_test::standin printed.spice "Cx1 IN OUT 0.5f\nCx2 OUT INX 3e-16\n"]
    lassign [extracted_test::run $path [file join $extracted_test::scratch printed]] status output
    list $status [lrange [split $output \n] 0 2]
} -result {0 {{coupling IN to OUT: 0.5000 fF} {coupling INX to OUT: 0.3000 fF} {coupling IN to INX: 0.0000 fF}}}

# netlists that stop the script

test extracted-half-4 {a netlist without sampler_half stops the script} -body {
    set path [extracted_test::write other.spice ".subckt sampler_other VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF\nC0 IN OUT 1f\n.ends\n"]
    extracted_test::run $path [file join $extracted_test::scratch other]
} -match glob -result {2 {extracted_half: *other.spice holds no .subckt sampler_half}}

test extracted-half-5 {a sampler_half with IN and INX swapped stops the script} -body {
    set path [extracted_test::write swapped.spice ".subckt sampler_half VDD VSS INX IN OUT TRACK HOLD XEN BPG VREF\nC0 IN OUT 1f\n.ends\n"]
    extracted_test::run $path [file join $extracted_test::scratch swapped]
} -match glob -result {2 {extracted_half: *swapped.spice: sampler_half has the ports 'VDD VSS INX IN OUT TRACK HOLD XEN BPG VREF', not the schematic's 'VDD VSS IN INX OUT TRACK HOLD XEN BPG VREF'}}

test extracted-half-6 {a sampler_half short of a port stops the script} -body {
    set path [extracted_test::write short.spice ".subckt sampler_half VDD VSS IN INX OUT TRACK HOLD XEN BPG\nC0 IN OUT 1f\n.ends\n"]
    lindex [extracted_test::run $path [file join $extracted_test::scratch short]] 0
} -result 2

test extracted-half-7 {a missing netlist stops the script} -body {
    extracted_test::run [file join $extracted_test::scratch absent.spice] [file join $extracted_test::scratch absent]
} -match glob -result {2 {extracted_half: cannot read *absent.spice}}

test extracted-half-8 {a capacitor value that is not a number stops the script} -body {
    set path [extracted_test::write unit.spice "$extracted_test::header\nC0 IN OUT 0.5fF\n.ends\n"]
    extracted_test::run $path [file join $extracted_test::scratch unit]
} -match glob -result {2 {extracted_half: *unit.spice:2: cannot read the capacitor 'C0 IN OUT 0.5fF'}}

test extracted-half-9 {a sampler_half without .ends stops the script} -body {
    set path [extracted_test::write open.spice "$extracted_test::header\nC0 IN OUT 1f\n"]
    extracted_test::run $path [file join $extracted_test::scratch open]
} -match glob -result {2 {extracted_half: *open.spice: .subckt sampler_half has no .ends}}

test extracted-half-10 {a second sampler_half stops the script} -body {
    set path [extracted_test::write twice.spice "$extracted_test::header\n.ends\n$extracted_test::header\n.ends\n"]
    extracted_test::run $path [file join $extracted_test::scratch twice]
} -match glob -result {2 {extracted_half: *twice.spice defines sampler_half 2 times}}

test extracted-half-11 {a card outside the subcircuit stops the script, because the decks would lose it} -body {
    set path [extracted_test::write stray.spice "$extracted_test::header\nC0 IN OUT 1f\n.ends\nRstray OUT 0 1e9\n"]
    extracted_test::run $path [file join $extracted_test::scratch stray]
} -match glob -result {2 {extracted_half: *stray.spice:4: 'Rstray OUT 0 1e9' lies outside sampler_half, and the benches would lose it}}

test extracted-half-12 {a half without the net BP that the track bench probes stops the script} -body {
    set text [spice::text_of [extracted_test::standin renamed_source.spice ""]]
    set path [extracted_test::write renamed.spice [regsub -all {\mBP\M} $text BODY]]
    extracted_test::run $path [file join $extracted_test::scratch renamed]
} -result {2 {extracted_half: the track bench probes bp inside xhp, and the extracted sampler_half has no such net}}

# written decks

test extracted-half-13 {each written deck and the block netlist hold exactly one sampler_half, the extracted one, and the schematic's text around it} -body {
    set path [extracted_test::standin decks.spice "Cmark IN OUT 0.5f\n"]
    set work [file join $extracted_test::scratch decks]
    lassign [extracted_test::run $path $work] status output
    set wanted [lindex [extracted_test::split_half $path] 0]
    set result [list $status]
    foreach name {sampler.spice tb_track.spice tb_droop.spice} {
        set written [file join $work $name]
        set count [regexp -all -nocase -line {^\s*\.subckt\s+sampler_half\s} [spice::text_of $written]]
        lassign [extracted_test::split_half $written] cards rest
        lassign [extracted_test::split_half [file join $extracted_test::root build netlist $name]] schematic_cards schematic_rest
        lappend result $name $count [expr {$cards eq $wanted}] [expr {"Cmark IN OUT 0.5f" in $cards}] [expr {$rest eq $schematic_rest}]
    }
    return $result
} -result {0 sampler.spice 1 1 1 1 tb_track.spice 1 1 1 1 tb_droop.spice 1 1 1 1}

test extracted-half-14 {the written configuration takes the block netlist as the schematic of sampler, and the benches of the sign-off} -body {
    set work [file join $extracted_test::scratch decks]
    set config [file join $work sampler_extracted.toml]
    set entries [extracted::bench_entries $config]
    set text [spice::text_of $config]
    list [dict keys $entries] [dict get $entries track] [lrange [dict get $entries droop] 2 end] [dict get $entries stress] \
        [regexp "schematic = \\\[\"[file join $work sampler.spice]\"\\\]" $text] [exec signoff validate $config]
} -result [list {track droop stress} \
    [list {name = "track"} "deck = \"[file join $extracted_test::scratch decks tb_track.spice]\"" {post = "tclsh bench/track_fit.tcl"}] \
    {{as_printed = ["droop_mv", "step_error_mv", "switched_mv"]}} \
    {{name = "stress"} {command = "tclsh bench/stress.tcl"} {cell = "sampler"}} \
    1 {The keys, types and limits are valid. No check was run.}]

# reading the runs

test extracted-half-15 {figures are read from the line that signoff sim prints for the run} -body {
    set log [extracted_test::write good.out "track ss_hot: boost=1.8..1.81, gain0=1.0002, bw_ghz=2.0136\nrow bandwidth, met on the schematic: 2.0136 GHz (at least 1) at ss_hot\n"]
    extracted::read_figures $log track ss_hot {bw_ghz gain0}
} -result {bw_ghz 2.0136 gain0 1.0002}

test extracted-half-16 {a failed run gives no figure} -body {
    set log [extracted_test::write failed.out "droop ff_hot: ngspice: singular matrix; see build/x/run.log\n"]
    extracted::read_figures $log droop ff_hot {droop_mv}
} -returnCodes error -match glob -result {*failed.out: no droop_mv in 'ngspice: singular matrix; see build/x/run.log'}

test extracted-half-17 {a figure printed twice with two values is no figure} -body {
    set log [extracted_test::write twice.out "droop ff_hot: droop_mv=0.04..0.05, switched_mv=none\n"]
    list [catch {extracted::read_figures $log droop ff_hot {droop_mv}}] [catch {extracted::read_figures $log droop ff_hot {switched_mv}}]
} -result {1 1}

test extracted-half-18 {a run that printed no line for its bench and corner gives no figure} -body {
    set log [extracted_test::write empty.out "SIGNOFF ERROR: there is no bench tracks\n"]
    extracted::read_figures $log track ff_cold {bw_ghz}
} -returnCodes error -match glob -result {*empty.out: signoff printed no line for track at ff_cold}

test extracted-half-19 {an extracted run that simulated the schematic's half is refused} -body {
    set path [extracted_test::standin cells_check.spice "Cmark IN OUT 0.5f\n"]
    set half [extracted::read_extracted $path]
    set work [file join $extracted_test::scratch cells_check]
    foreach bench {track droop stress} {
        set folder [file join [extracted::run_folder $work extracted $bench ff_cold] spec $bench ff_cold]
        file mkdir $folder
        file copy -force [expr {$bench eq "droop" ? [file join $extracted_test::root build netlist sampler.spice] : $path}] \
            [file join $folder cells.spice]
    }
    extracted::check_cells $half $work ff_cold
} -match glob -result {{*droop-ff_cold/spec/droop/ff_cold/cells.spice: sampler_half has 0 capacitors of 0 F in all, the extracted one 1 of 5e-16 F}}

test extracted-half-20 {a run whose capacitor cannot be read is refused, not counted short} -body {
    set path [extracted_test::standin cells_garbled.spice "Cmark IN OUT 0.5f\n"]
    set half [extracted::read_extracted $path]
    set garbled [extracted_test::standin cells_garbled_run.spice "Cmark IN OUT half_a_femto\n"]
    set work [file join $extracted_test::scratch cells_garbled]
    foreach bench {track droop stress} {
        set folder [file join [extracted::run_folder $work extracted $bench ff_cold] spec $bench ff_cold]
        file mkdir $folder
        file copy -force [expr {$bench eq "stress" ? $garbled : $path}] [file join $folder cells.spice]
    }
    extracted::check_cells $half $work ff_cold
} -match glob -result {{*stress-ff_cold/spec/stress/ff_cold/cells.spice:*: cannot read the capacitor 'Cmark IN OUT half_a_femto'}}

cleanupTests
