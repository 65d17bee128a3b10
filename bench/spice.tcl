# reading the flat netlists that signoff extract writes

namespace eval spice {}

proc spice::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string is double -strict $text] && $text == $text} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    error "'$text' is not a number"
}

proc spice::text_of {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# cards of a SPICE file as {line text}: comments dropped, continuations joined
proc spice::cards {path} {
    set text [text_of $path]

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {;.*$} $line "" line
        regsub {\s\$.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$cards eq ""} {
                error "$path:$number: continuation before any card"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# the one subcircuit of a netlist: its name, its ports and its element cards,
# each as where (file and line), line, head (the lower-case name), words, and
# for a subcircuit call its nodes and model in order (positional) and its
# parameters (values)
proc spice::subcircuit {path} {
    set name ""
    set ports {}
    set ended 0
    set elements {}
    foreach card [cards $path] {
        lassign $card number line
        set where "$path:$number"
        if {[catch {llength $line} count] || $count == 0} {
            error "$where: cannot read '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        switch -- $head {
            .subckt {
                if {$name ne ""} {
                    error "$where: a second .subckt"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                if {$name eq "" || $ports eq ""} {
                    error "$where: .subckt without a name or ports"
                }
                continue
            }
            .ends {
                set ended 1
                continue
            }
            .end {
                continue
            }
        }
        if {$name eq "" || $ended} {
            error "$where: '$line' lies outside the subcircuit"
        }

        set positional {}
        set values [dict create]
        if {[string match x* $head]} {
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
                    dict set values [string tolower $key] $value
                } elseif {[dict size $values] == 0 && [string first = $word] < 0} {
                    lappend positional $word
                } else {
                    error "$where: cannot read '$line'"
                }
            }
            if {[llength $positional] < 2} {
                error "$where: cannot read '$line'"
            }
        }
        lappend elements [dict create where $where line $line head $head words $words \
            positional $positional values $values]
    }
    if {$name eq ""} {
        error "$path: no .subckt"
    }
    if {!$ended} {
        error "$path: .subckt $name has no .ends"
    }
    return [dict create name $name ports $ports elements $elements]
}

# option and value pairs over the defaults, then the extracted netlist; -lib
# defaults to the kit's combined library; returns the options and the keys given
proc spice::bench_options {defaults arguments usage} {
    if {[info exists ::env(PDK_ROOT)]} {
        dict set defaults -lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    if {[llength $arguments] % 2 != 1} {
        error "expected option value pairs and one extracted netlist\n$usage"
    }
    set given {}
    foreach {key value} [lrange $arguments 0 end-1] {
        if {![dict exists $defaults $key]} {
            error "unknown option $key (accepted: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $key $value
        lappend given $key
    }
    dict set defaults netlist [lindex $arguments end]
    return [list $defaults $given]
}

# writes the deck into its own folder and runs ngspice on one thread;
# returns what ngspice printed and the log's path
proc spice::run {deck work name} {
    file mkdir $work
    set path [file join $work $name.cir]
    set file [open $path w]
    puts -nonewline $file $deck
    close $file
    set log [file join $work $name.log]
    if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $path ($message), see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    return [list $text $log]
}

# runs decks side by side, at most cores at a time, each on one thread in its
# own folder; runs is a list of folder, name and deck text; returns a dict of
# deck path and log path, or stops with every run that failed
proc spice::run_all {runs cores} {
    variable finished
    if {![string is integer -strict $cores] || $cores < 1} {
        error "cores must be a whole number of at least 1, not '$cores'"
    }
    set paths {}
    foreach run $runs {
        lassign $run work name
        set path [file join $work $name.cir]
        if {$path in $paths} {
            error "two runs write $path"
        }
        lappend paths $path
    }
    set queue $runs
    set running [dict create]
    set logs [dict create]
    set failures {}
    set finished {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $cores} {
            set queue [lassign $queue run]
            lassign $run work name deck
            set path [file join $work $name.cir]
            file mkdir $work
            set file [open $path w]
            puts -nonewline $file $deck
            close $file
            set log [file join $work $name.log]
            # the shell writes the log, so the pipe stays open until ngspice
            # exits; it runs in the folder, where ngspice leaves bsim4v5.out
            set channel [open [list | sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b "$2" > "$3" 2>&1} \
                sh $work [file tail $path] [file tail $log]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list spice::ended $channel]
            dict set running $channel [list $name $path $log]
            dict set logs $path $log
        }
        vwait spice::finished
        foreach channel $finished {
            lassign [dict get $running $channel] name path log
            fconfigure $channel -blocking 1
            if {[catch {close $channel} message]} {
                lappend failures "$path ($message), see $log"
            }
            dict unset running $channel
        }
        set finished {}
    }
    if {[llength $failures]} {
        error "ngspice failed on [join $failures {; }]"
    }
    return $logs
}

proc spice::ended {channel} {
    variable finished
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend finished $channel
    }
}
