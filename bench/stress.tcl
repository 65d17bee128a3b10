# device voltages of the track-and-hold over the stress stimulus, a command bench

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval stress {
    variable terminals {d drain g gate s source b body}
    variable pairs {{d g} {d s} {d b} {g s} {g b} {s b}}
    variable segments {sine square plus minus}
    variable usage "usage: tclsh bench/stress.tcl, run by signoff with SIGNOFF_NETLIST, SIGNOFF_HEADER,
SIGNOFF_DIR and the corner parameters set; STRESS_INPUT picks the segments (default
'sine square plus minus'), STRESS_CB_SCALE scales the area of every bootstrap capacitor xcb"
}

# subcircuits of a netlist: name to ports and element cards, each card a dict
# of where, name, kind (mos, call or other), nodes and model
proc stress::read_netlist {path} {
    set subckts [dict create]
    set current ""
    foreach card [spice::cards $path] {
        lassign $card number line
        set where "$path:$number"
        set label [lindex [regexp -all -inline {\S+} $line] 0]
        set words [string tolower [regexp -all -inline {\S+} $line]]
        set head [lindex $words 0]
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }

        if {$head eq ".subckt"} {
            if {$current ne ""} {
                error "$where: .subckt inside .subckt $current"
            }
            set current [lindex $positional 0]
            if {$current eq "" || [dict exists $subckts $current]} {
                error "$where: .subckt without a name, or defined twice"
            }
            dict set subckts $current [dict create ports [lrange $positional 1 end] cards {}]
            continue
        }
        if {$head in {.ends .end}} {
            if {$head eq ".ends" && $current eq ""} {
                error "$where: .ends outside any .subckt"
            }
            set current ""
            continue
        }
        if {$head in {.include .inc .lib}} {
            error "$where: the bench cannot follow $head; the netlist under test must hold every cell"
        }
        if {[string index $head 0] eq "."} {
            continue
        }
        if {![regexp {^[a-z]} $head]} {
            error "$where: cannot read '$line'"
        }
        if {$current eq ""} {
            error "$where: '$line' lies outside any .subckt"
        }

        switch -- [string index $head 0] {
            x {
                if {[llength $positional] < 2} {
                    error "$where: a subcircuit call needs nodes and a name, not '$line'"
                }
                set model [lindex $positional end]
                set nodes [lrange $positional 0 end-1]
                set kind [expr {[kit_mos $model] ? "mos" : "call"}]
            }
            m {
                if {[llength $positional] != 5} {
                    error "$where: a MOSFET needs drain, gate, source, body and a model, not '$line'"
                }
                set model [lindex $positional end]
                set nodes [lrange $positional 0 3]
                set kind mos
                if {[mos_type $model] eq ""} {
                    error "$where: cannot tell whether model $model is an nfet or a pfet"
                }
            }
            default {
                set model ""
                set nodes {}
                set kind other
            }
        }
        if {$kind eq "mos" && [llength $nodes] != 4} {
            error "$where: MOSFET $label has [llength $nodes] nodes, not 4"
        }
        set cards [dict get $subckts $current cards]
        lappend cards [dict create where $where name $head kind $kind nodes $nodes model $model]
        dict set subckts $current cards $cards
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    return $subckts
}

proc stress::kit_mos {model} {
    return [regexp {^sky130_fd_pr__(?:special_)?[np]fet_} $model]
}

# n, p or empty for a model name
proc stress::mos_type {model} {
    if {[regexp {^sky130_fd_pr__(?:special_)?([np])fet_} $model -> type]} {
        return $type
    }
    if {[regexp {nfet|nmos} $model]} {
        return n
    }
    if {[regexp {pfet|pmos} $model]} {
        return p
    }
    return ""
}

# every MOSFET under cell, called as instance with its ports on nets; each as
# name, type and the ngspice vector names of drain, gate, source and body
proc stress::devices {subckts cell instance nets} {
    if {![dict exists $subckts $cell]} {
        error "no .subckt $cell in the netlist"
    }
    set devices {}
    flatten $subckts $cell $instance [string tolower $nets] devices
    if {![llength $devices]} {
        error "no MOSFET under $cell"
    }
    return $devices
}

proc stress::flatten {subckts cell path nets devicesName} {
    upvar 1 $devicesName devices
    set ports [dict get $subckts $cell ports]
    if {[llength $ports] != [llength $nets]} {
        error "$path calls $cell with [llength $nets] nodes for [llength $ports] ports"
    }
    set map [dict create 0 0 gnd 0]
    foreach port $ports net $nets {
        dict set map $port $net
    }

    foreach card [dict get $subckts $cell cards] {
        set nodes {}
        foreach node [dict get $card nodes] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } else {
                lappend nodes $path.$node
            }
        }
        set name $path.[dict get $card name]
        set model [dict get $card model]
        switch -- [dict get $card kind] {
            mos {
                lappend devices [list $name [mos_type $model] $nodes]
            }
            call {
                if {[dict exists $subckts $model]} {
                    flatten $subckts $model $name $nodes devices
                } elseif {![string match sky130_fd_pr__* $model]} {
                    error "[dict get $card where]: no subcircuit $model"
                }
            }
        }
    }
}

# stimulus: four segments of eight periods, switching in mid-hold; returns the
# track edges, the windows and the source cards
proc stress::stimulus {parameters order} {
    variable segments
    if {![llength $order]} {
        error "no input segment given"
    }
    foreach segment $order {
        if {$segment ni $segments} {
            error "unknown input segment '$segment' (known: $segments)"
        }
    }
    foreach key {vdd vcm vid_pp fs t_track} {
        if {![dict exists $parameters $key]} {
            error "parameter $key is not set"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "parameter $key is '$value', not a positive number"
        }
        set $key [expr {double($value)}]
    }
    set period [expr {1.0 / $fs}]
    set edge 100e-12
    if {$t_track + $edge >= $period} {
        error "t_track $t_track leaves no hold phase in a period of $period"
    }
    set start 1e-9
    set amplitude [expr {$vid_pp / 2.0}]
    set count [expr {8 * [llength $order]}]
    set stop [expr {$start + $count * $period}]

    # level of each period, and where it changes
    set levels {}
    set sines {}
    foreach segment $order {
        for {set i 0} {$i < 8} {incr i} {
            switch -- $segment {
                sine {set level 0.0}
                square {set level [expr {$i % 2 ? -$amplitude : $amplitude}]}
                plus {set level $amplitude}
                minus {set level [expr {-$amplitude}]}
            }
            lappend levels $level
            lappend sines [expr {$segment eq "sine"}]
        }
    }
    set square [list 0 [lindex $levels 0]]
    set window [list 0 [lindex $sines 0]]
    for {set k 1} {$k < $count} {incr k} {
        set middle [expr {$start + $k * $period - ($period - $t_track - $edge) / 2.0}]
        foreach {name list} {levels square sines window} {
            set before [lindex [set $name] [expr {$k - 1}]]
            set after [lindex [set $name] $k]
            if {$before != $after} {
                lappend $list [expr {$middle - $edge / 2}] $before [expr {$middle + $edge / 2}] $after
            }
        }
    }

    lappend square $stop [lindex $levels end]
    lappend window $stop [lindex $sines end]

    # the sine peaks at the first hold edge
    set frequency [expr {63.0 / 128.0 * $fs}]
    set peak [expr {$start + $t_track + $edge / 2}]
    set phase [expr {90.0 - 360.0 * fmod($frequency * $peak, 1.0)}]

    set windows [list [list first 0 [expr {$start + $period}]]]
    set index 0
    foreach segment $order {
        set from [expr {$index == 0 ? 0 : $start + $index * $period - ($period - $t_track - $edge) / 2.0}]
        set to [expr {$start + ($index + 8) * $period}]
        if {$index + 8 < $count} {
            set to [expr {$to - ($period - $t_track - $edge) / 2.0}]
        }
        lappend windows [list $segment $from $to]
        incr index 8
    }

    set cards [list \
        "vvdd vdd 0 \{vdd\}" \
        "vtrack track 0 pulse(0 \{vdd\} [format %.6g $start] [format %.6g $edge] [format %.6g $edge] [format %.6g [expr {$t_track - $edge}]] [format %.9g $period])" \
        "vsine sine 0 sin(0 [format %.6g $amplitude] [format %.9g $frequency] 0 0 [format %.6f $phase])" \
        "vwindow window 0 pwl([join [lmap value $window {format %.9g $value}]])" \
        "vsquare square 0 pwl([join [lmap value $square {format %.9g $value}]])" \
        "bdiff diff 0 v = v(sine) * v(window) + v(square)" \
        "bp sourcep 0 v = \{vcm\} + 0.5 * v(diff)" \
        "bn sourcen 0 v = \{vcm\} - 0.5 * v(diff)" \
        "rp sourcep inp \{r_source\}" \
        "rn sourcen inn \{r_source\}" \
        "clp outp 0 \{c_load\}" \
        "cln outn 0 \{c_load\}"]
    return [dict create stop $stop windows $windows cards $cards]
}

# node pairs of the devices, each pair once, with the nodes in sorted order
proc stress::node_pairs {devices} {
    variable pairs
    set result {}
    foreach device $devices {
        set nodes [lindex $device 2]
        foreach pair $pairs {
            lassign $pair first second
            set a [lindex $nodes [lsearch {d g s b} $first]]
            set b [lindex $nodes [lsearch {d g s b} $second]]
            if {$a eq $b} {
                continue
            }
            set key [lsort [list $a $b]]
            if {$key ni $result} {
                lappend result $key
            }
        }
    }
    return $result
}

proc stress::vector {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# .save cards and the control lines that measure every pair in every window
proc stress::control {devices windows} {
    set nodes {}
    foreach device $devices {
        foreach node [lindex $device 2] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set text ".save [join [lmap node $nodes {vector $node}]]\n"

    set lines {"let pair = 0"}
    set index 0
    foreach pair [node_pairs $devices] {
        lassign $pair a b
        # a failed let would leave the last pair in place, so it is removed first
        lappend lines "unlet pair" "let pair = [vector $a] - [vector $b]"
        foreach window $windows {
            lassign $window name from to
            set range [format "from=%.6g to=%.6g" $from $to]
            lappend lines "meas tran high_${index}_$name max pair $range"
            lappend lines "meas tran low_${index}_$name min pair $range"
        }
        incr index
    }
    return [list $text [join $lines \n]]
}

# extremes of every pair in every window from the ngspice log
proc stress::read_log {log devices windows} {
    set pairs [node_pairs $devices]
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(high|low)_(\d+)_(\w+)\s*=\s*(\S+)\s+at=\s*(\S+)} $line -> side index window value time]} {
            if {![string is double -strict $value] || $value != $value || ![string is double -strict $time]} {
                error "unreadable measure: $line"
            }
            dict set found $index $window $side [list $value $time]
        }
    }
    set missing {}
    foreach {line vector} [regexp -all -inline {vector (\S+) is not available} $log] {
        if {$vector ni $missing} {
            lappend missing $vector
        }
    }
    if {[llength $missing]} {
        error "ngspice did not save every terminal: [join $missing {, }]"
    }

    set extremes [dict create]
    set index 0
    foreach pair $pairs {
        foreach window $windows {
            set name [lindex $window 0]
            foreach side {high low} {
                if {![dict exists $found $index $name $side]} {
                    error "no $side measure of [lindex $pair 0] against [lindex $pair 1] in window $name; see the ngspice log"
                }
            }
            dict set extremes $pair $name [dict get $found $index $name]
        }
        incr index
    }
    return $extremes
}

# largest of a over b in one window: value and time
proc stress::lead {extremes a b window} {
    if {$a eq $b} {
        return {0.0 0.0}
    }
    set key [lsort [list $a $b]]
    set entry [dict get $extremes $key $window]
    if {$a eq [lindex $key 0]} {
        return [dict get $entry high]
    }
    lassign [dict get $entry low] value time
    return [list [expr {-$value}] $time]
}

# worst pair, worst nfet body lead and worst pfet junction lead in one window;
# a tie keeps the device met first
proc stress::worst {devices extremes window} {
    variable pairs
    variable terminals
    set vmax {}
    set nbody {}
    set pbody {}
    foreach device $devices {
        lassign $device name type nodes
        lassign $nodes d g s b
        foreach pair $pairs {
            lassign $pair first second
            set x [set $first]
            set y [set $second]
            lassign [lead $extremes $x $y $window] up upTime
            lassign [lead $extremes $y $x $window] down downTime
            if {$up >= $down} {
                set entry [list $up $name [dict get $terminals $first] [dict get $terminals $second] $upTime]
            } else {
                set entry [list $down $name [dict get $terminals $second] [dict get $terminals $first] $downTime]
            }
            if {$vmax eq "" || [lindex $entry 0] > [lindex $vmax 0]} {
                set vmax $entry
            }
        }

        if {$type eq "n"} {
            set candidates [list [concat [lead $extremes $b $s $window] body source] \
                [concat [lead $extremes $b $d $window] body drain]]
            set variable nbody
        } else {
            set candidates [list [concat [lead $extremes $s $b $window] source body] \
                [concat [lead $extremes $d $b $window] drain body]]
            set variable pbody
        }
        foreach candidate $candidates {
            lassign $candidate value time over under
            if {[set $variable] eq "" || $value > [lindex [set $variable] 0]} {
                set $variable [list $value $name $over $under $time]
            }
        }
    }
    return [dict create vmax $vmax nbody $nbody pbody $pbody]
}

# the largest voltage of each device in one window, largest first, count
# long, with one device for each pair of nets
proc stress::ranking {devices extremes window count} {
    set entries {}
    foreach device $devices {
        set entry [dict get [worst [list $device] $extremes $window] vmax]
        lassign [lindex $device 2] d g s b
        set nets [lsort [lmap terminal [lrange $entry 2 3] {
            set [string index $terminal 0]
        }]]
        lappend entries [linsert $entry end $nets]
    }
    set result {}
    set seen {}
    foreach entry [lsort -real -decreasing -index 0 $entries] {
        if {[lindex $entry end] in $seen} {
            continue
        }
        lappend seen [lindex $entry end]
        lappend result [lrange $entry 0 end-1]
        if {[llength $result] == $count} {
            break
        }
    }
    return $result
}

# figures over the whole run, then the worst of each kind in every window
proc stress::report {devices extremes windows} {
    set lines {}
    set all [worst $devices $extremes all]
    foreach {key figure} {vmax vmax_v nbody vbody_fwd_v pbody vbody_fwd_p_v} {
        set entry [dict get $all $key]
        if {$entry ne ""} {
            lappend lines [format "%s = %.4f" $figure [lindex $entry 0]]
        }
    }
    lappend lines "devices with the largest voltages, one for each pair of nets"
    foreach entry [ranking $devices $extremes all 5] {
        lassign $entry value device first second time
        lappend lines [format "  %.4f V, %s %s over %s at %.3f ns" $value $device $first $second [expr {$time * 1e9}]]
    }
    foreach window $windows {
        lassign $window name from to
        set result [expr {$name eq "all" ? $all : [worst $devices $extremes $name]}]
        lappend lines [format "window %s, %.3f to %.3f ns" $name [expr {$from * 1e9}] [expr {$to * 1e9}]]
        foreach {key label} {vmax "largest voltage" nbody "nfet body lead" pbody "pfet junction lead"} {
            set entry [dict get $result $key]
            if {$entry ne ""} {
                lassign $entry value device first second time
                lappend lines [format "  %s %.4f V, %s %s over %s at %.3f ns" \
                    $label $value $device $first $second [expr {$time * 1e9}]]
            }
        }
    }
    return $lines
}

# runs a deck in its own folder and returns the report lines; the deck must
# hold the .save cards and measures that control wrote for these windows
proc stress::measure {deck devices windows work name} {
    file mkdir $work
    set spiceinit [open [file join $work .spiceinit] w]
    puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $spiceinit
    set logs [spice::run_all [list [list $work $name $deck]] 1]
    set log [spice::text_of [dict get $logs [file join $work $name.cir]]]
    if {![regexp {No\. of Data Rows\s*:\s*[1-9]} $log]} {
        error "the transient of [file join $work $name.cir] did not run; see its log"
    }
    return [report $devices [read_log $log $devices $windows] $windows]
}

# a copy of the netlist with every bootstrap capacitor xcb scaled in area
proc stress::scale_capacitors {path factor output} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "STRESS_CB_SCALE is '$factor', not a positive number"
    }
    set side [expr {sqrt($factor)}]
    set count 0
    set text ""
    foreach card [spice::cards $path] {
        set line [lindex $card 1]
        if {[regexp -nocase {^xcb\s.*cap_mim} $line]} {
            foreach key {w l} {
                if {![regexp -nocase "\\s($key)=(\\S+)" $line -> name value]} {
                    error "$path:[lindex $card 0]: capacitor without $key"
                }
                set scaled [format %.4f [expr {[spice::number $value] * $side}]]
                regsub -nocase "(\\s)$key=\\S+" $line "\\1$name=$scaled" line
            }
            incr count
        }
        append text $line\n
    }
    if {$count == 0} {
        error "no bootstrap capacitor xcb in $path"
    }
    set file [open $output w]
    puts -nonewline $file $text
    close $file
    return $count
}

proc stress::main {} {
    variable usage
    foreach key {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            error "$key is not set\n$usage"
        }
    }
    set work $::env(SIGNOFF_DIR)
    set netlist $::env(SIGNOFF_NETLIST)
    set parameters [dict create]
    foreach key {vdd vcm vid_pp fs t_track} {
        set name SIGNOFF_[string toupper $key]
        if {[info exists ::env($name)]} {
            dict set parameters $key $::env($name)
        }
    }
    set order {sine square plus minus}
    if {[info exists ::env(STRESS_INPUT)]} {
        set order $::env(STRESS_INPUT)
    }
    set stimulus [stimulus $parameters $order]

    set subckts [read_netlist $netlist]
    if {![dict exists $subckts sampler]} {
        error "no .subckt sampler in $netlist"
    }
    set nets {}
    foreach port [dict get $subckts sampler ports] {
        switch -- $port {
            vdd - inp - inn - outp - outn - track {lappend nets $port}
            vss {lappend nets 0}
            default {error "sampler has a port $port that the bench does not drive"}
        }
    }
    set devices [devices $subckts sampler xdut $nets]
    set included $netlist
    if {[info exists ::env(STRESS_CB_SCALE)]} {
        set included [file join $work scaled.spice]
        scale_capacitors $netlist $::env(STRESS_CB_SCALE) $included
    }

    set windows [concat [list [list all 0 [dict get $stimulus stop]]] [dict get $stimulus windows]]
    lassign [control $devices $windows] saves measures
    # the step bound holds over the whole run, so at the TRACK edges too
    set deck "* stress of sampler\n.include $::env(SIGNOFF_HEADER)\n.include $included\n"
    append deck [join [dict get $stimulus cards] \n]\n
    append deck "xdut $nets sampler\n"
    append deck ".ic v(outp)=0 v(outn)=0\n.options method=gear reltol=1e-4\n$saves"
    append deck ".control\nset num_threads=1\n"
    append deck [format "tran 5p %.9g 0 5p\n" [dict get $stimulus stop]]
    append deck "$measures\n.endc\n.end\n"

    set lines [measure $deck $devices $windows $work stress]
    set scale [expr {[info exists ::env(STRESS_CB_SCALE)] ? $::env(STRESS_CB_SCALE) : 1}]
    puts "[llength $devices] MOSFETs, input [join $order {, }], bootstrap capacitor area times $scale"
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main} message]} {
        puts stderr "stress: $message"
        exit 2
    }
    exit 0
}
