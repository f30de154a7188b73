source [file join [file dirname [file dirname [file normalize [info script]]]] checks parasitics.tcl]

namespace eval sizing::heldgain {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the sfdr bench's corner tt
    variable corner {process tt temp 27 vdd 1.2 cap nominal}

    # nets whose level in hold does not depend on the held sample, so they load an output like ground
    variable fixed {vss vdd vcm clk early earlyb hold reset}

    # each output's own top plate, the other top plate and the other output
    variable sides {
        voutp {own tp cross tn opposite voutn}
        voutn {own tn cross tp opposite voutp}
    }

    # The wiring on OUTPUT, F, from capacitors keyed by base-net pair (parasitics::capacitors): own, to its own
    # top plate, which adds to C_H; cross, to the other top plate, which steps by the input where the own one
    # steps by its negative; opposite, to the other output, which swings the other way; fixed, by net. A net
    # of no such kind is refused, because its swing in hold is not known here.
    proc wiring {caps output} {
        variable sides
        variable fixed
        if {![dict exists $sides $output]} { error "heldgain: no output '$output' (known: [dict keys $sides])" }
        set side [dict get $sides $output]
        set out [dict create own 0.0 cross 0.0 opposite 0.0 fixed [dict create]]
        set seen 0
        dict for {pair c} $caps {
            if {$output ni $pair} continue
            set seen 1
            set other [lindex $pair [expr {[lindex $pair 0] eq $output}]]
            set kind ""
            foreach {key net} $side { if {$net eq $other} { set kind $key } }
            if {$kind ne ""} {
                dict set out $kind [expr {[dict get $out $kind] + $c}]
            } elseif {$other in $fixed} {
                dict set out fixed $other [expr {([dict exists $out fixed $other] ? [dict get $out fixed $other] : 0.0) + $c}]
            } else {
                error "heldgain: $output couples to $other, which is neither fixed in hold nor a top plate or output"
            }
        }
        if {!$seen} { error "heldgain: no capacitor touches $output" }
        return $out
    }

    # everything on the output but its own top plate and C_H, F
    proc bottom {wiring c_devices} {
        set sum [expr {[dict get $wiring cross] + 2 * [dict get $wiring opposite] + $c_devices}]
        dict for {net c} [dict get $wiring fixed] { set sum [expr {$sum + $c}] }
        return $sum
    }

    # the signed held gain of one side: -(C_H + own - cross) / (C_H + own + C_bottom)
    proc gain {c_hold wiring c_devices} {
        set own [expr {$c_hold + [dict get $wiring own]}]
        return [expr {-[sizing::hold::share $own [dict get $wiring cross] [bottom $wiring $c_devices]]}]
    }

    # the subcircuit NAME of a netlist's TEXT, from its .subckt line to its .ends line
    proc subckt {text name} {
        set out {}
        set inside 0
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set inside 1 }
            if {$inside} { lappend out $line }
            if {$inside && [regexp -nocase "^\\.ends\\s+$name\\s*$" $line]} { return "[join $out \n]\n" }
        }
        error "heldgain: the netlist holds no complete subcircuit $name"
    }

    # the transistors of a netlist's TEXT, each a dict of name, d, g, s, body, model and the rest of its words
    proc transistors {text} {
        set out {}
        foreach line [split $text \n] {
            if {![regexp -nocase {^x} $line]} continue
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 6 || ![string match -nocase *fet* [lindex $words 5]]} continue
            lassign $words name d g s body model
            lappend out [dict create name $name d $d g $g s $s body $body model $model sizes [lrange $words 6 end]]
        }
        return $out
    }

    # S2's ports by the sampler's nets, from the instance of sampler_s2 whose b side is OUTPUT
    proc s2_ports {text output} {
        set ports [lrange [regexp -all -inline {\S+} [lindex [split [subckt $text sampler_s2] \n] 0]] 2 end]
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words end] ne "sampler_s2" || [llength $words] != [llength $ports] + 2} continue
            set nets [lrange $words 1 end-1]
            if {[lindex $nets [lsearch -exact $ports b]] ne $output} continue
            set out {}
            foreach net $nets port $ports { if {$port ne "b"} { dict set out $net $port } }
            return $out
        }
        error "heldgain: no instance of sampler_s2 has its b side on $output"
    }

    # S2 as Magic extracts it on OUTPUT: every transistor of the flat netlist TEXT with a diffusion on OUTPUT,
    # its nets renamed by PORTS (net to port of sampler_s2), as a subcircuit sampler_s2
    proc extracted_switch {text output ports} {
        set lines {}
        foreach device [transistors $text] {
            set nets [lmap terminal {d g s body} {parasitics::base [dict get $device $terminal]}]
            if {$output ni [list [lindex $nets 0] [lindex $nets 2]]} continue
            set mapped [lmap net $nets {
                if {$net eq $output} { string cat b } elseif {[dict exists $ports $net]} { dict get $ports $net } else {
                    error "heldgain: transistor [dict get $device name] on $output has a terminal on $net, which is no port of S2"
                }
            }]
            lappend lines "[dict get $device name] [join $mapped] [dict get $device model] [join [dict get $device sizes]]"
        }
        if {![llength $lines]} { error "heldgain: no transistor of the extraction has a diffusion on $output" }
        return ".subckt sampler_s2 a b g gn body\n[join $lines \n]\n.ends sampler_s2\n"
    }

    # the width of the transistors with a diffusion on b, um, summed by gate net and length
    proc widths {subckt} {
        set sums {}
        foreach device [transistors $subckt] {
            if {"b" ni [list [dict get $device d] [dict get $device s]]} continue
            foreach key {w l} {
                if {![regexp -nocase "(?:^| )$key=(\\S+)" [dict get $device sizes] -> $key] || ![string is double -strict [set $key]]} {
                    error "heldgain: transistor [dict get $device name] has no number $key"
                }
            }
            set key [list [dict get $device g] [format %.4f $l]]
            dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0.0) + $w}]
        }
        return [lsort -index 0 -stride 2 [dict map {key w} $sums { format %.4f $w }]]
    }

    # ngspice probes of the junctions on b at the operating point, summed over S2's fingers (gate g) and over
    # its b-side dummies (gate gn), for the instance INSTANCE of SUBCKT
    proc junction_probes {subckt instance} {
        set terms {g {} gn {}}
        foreach device [transistors $subckt] {
            set gate [dict get $device g]
            if {$gate ni {g gn}} { error "heldgain: transistor [dict get $device name] has its gate on $gate" }
            foreach {terminal parameter} {d capbd s capbs} {
                if {[dict get $device $terminal] ne "b"} continue
                set name [string tolower [dict get $device name]]
                dict lappend terms $gate "@m.$instance.$name.m[string tolower [dict get $device model]]\[$parameter\]"
            }
        }
        set out ""
        foreach {gate name} {g junction_s2 gn junction_dummy} {
            set sum [expr {[llength [dict get $terms $gate]] ? [join [dict get $terms $gate] " + "] : 0}]
            append out "let $name = $sum\necho \"${name}_f = \$&$name\"\n"
        }
        return $out
    }

    variable figures {c_a_f c_g_f c_gn_f c_body_f c_total_f c_hold_f junction_s2_f junction_dummy_f}

    # the deck tests/cases/heldgain_s2.sp with S2's subcircuit S2 and the holding array HOLD, run in DIR
    proc device_run {s2 hold dir name} {
        variable root
        variable corner
        variable figures
        set dir [file normalize $dir]
        file mkdir $dir
        set library [file join $dir $name.subckt.spice]
        set fh [open $library w]; puts -nonewline $fh "$s2\n$hold"; close $fh
        set lines [split [parasitics::read_file [file join $root tests cases heldgain_s2.sp]] \n]
        set text "[lindex $lines 0]\n.lib [sizing::hold::library] [dict get $corner process]\n"
        append text ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd] vcm=$sampler::params::vcm\n"
        append text ".include $library\n"
        set body [join [lrange $lines 1 end] \n]
        set at [string first "\n.endc" $body]
        if {$at < 0} { error "heldgain: the deck has no .endc" }
        append text [string replace $body $at $at "\n[junction_probes $s2 xs2]"]
        return [sizing::spice::simulate $text $dir $name $figures]
    }

    # the device figures of one run, F, with every figure present and the currents from b adding up
    proc device_parts {run} {
        variable figures
        set out {}
        foreach key $figures {
            if {![dict exists $run $key]} { error "heldgain: the device run printed no $key" }
            set value [dict get $run $key]
            # Tcl takes nan and inf for doubles
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "heldgain: $key = '$value' is not a number"
            }
            dict set out [string range $key 0 end-2] $value
        }
        dict with out {
            set parts [expr {$c_a + $c_g + $c_gn + $c_body}]
            if {$c_total <= 0 || abs($parts - $c_total) > 1e-3 * $c_total} {
                error "heldgain: the capacitances from b to a, g, gn and body add to $parts F, not to the total $c_total F"
            }
        }
        return $out
    }

    # Every figure of the hand held gain of OUTPUT at the corner, from the flat extracted netlist at PATH and
    # the schematic netlist at SCHEMATIC; the ngspice runs go in DIR.
    proc figures {path schematic output dir} {
        variable corner
        set text [parasitics::read_file $path]
        set wiring [wiring [parasitics::capacitors $text] $output]
        set netlist [parasitics::read_file $schematic]
        set drawn [subckt $netlist sampler_s2]
        set magic [extracted_switch $text $output [s2_ports $netlist $output]]
        if {[widths $drawn] ne [widths $magic]} {
            error "heldgain: S2 on $output is extracted with widths [widths $magic], drawn with [widths $drawn]"
        }
        set hold [subckt $netlist sampler_hold]
        set devices [device_parts [device_run $drawn $hold $dir drawn]]
        set extracted [device_parts [device_run $magic $hold $dir magic_$output]]
        set c_hold [sizing::hold::capacitor $sampler::params::hold [dict get $corner cap]]
        set c_drawn [dict get $devices c_total]
        set c_magic [dict get $extracted c_total]
        return [dict create output $output wiring $wiring devices $devices extracted $extracted c_hold $c_hold \
            pad [sizing::hold::pad_count $sampler::params::hold] \
            bottom [bottom $wiring $c_drawn] gain [gain $c_hold $wiring $c_drawn] \
            bottom_magic [bottom $wiring $c_magic] gain_magic [gain $c_hold $wiring $c_magic]]
    }

    # the held gain that a run of signoff sim prints in TEXT as held_gain=NUMBER
    proc bench_gain {text} {
        if {![regexp {(?:^|[\s,])held_gain=([^\s,]+)} $text -> gain]} { error "heldgain: the bench printed no held_gain" }
        if {![string is double -strict $gain] || [catch {expr {abs($gain) < Inf}} finite] || !$finite} {
            error "heldgain: the bench printed held_gain=$gain, which is not a number"
        }
        return $gain
    }

    # whether the hand gain lies within LIMIT of the bench's gain, a fraction of the bench's magnitude
    proc agrees {hand bench limit} {
        return [expr {abs($hand - $bench) <= $limit * abs($bench)}]
    }

    # the table of both sides' figures, in fF
    proc table {sides} {
        set rows {}
        set fixed_nets [lsort -unique [concat {*}[lmap s $sides { dict keys [dict get $s wiring fixed] }]]]
        foreach net $fixed_nets {
            lappend rows [list "wiring to $net" [lmap s $sides {
                expr {[dict exists $s wiring fixed $net] ? [dict get $s wiring fixed $net] : 0.0}
            }]]
        }
        lappend rows [list "wiring to the other output, twice" [lmap s $sides { expr {2 * [dict get $s wiring opposite]} }]]
        lappend rows [list "wiring to the other top plate, also off C_H" [lmap s $sides { dict get $s wiring cross }]]
        foreach {key label} {junction_s2 "S2 junctions, b side, as drawn" junction_dummy "b-side dummy junctions, as drawn"} {
            lappend rows [list $label [lmap s $sides { dict get $s devices $key }]]
        }
        lappend rows [list "dummy channel and the rest to body" [lmap s $sides {
            expr {[dict get $s devices c_body] - [dict get $s devices junction_s2] - [dict get $s devices junction_dummy]}
        }]]
        lappend rows [list "S2 gate overlap to early" [lmap s $sides { dict get $s devices c_g }]]
        lappend rows [list "b-side dummy gate to earlyb" [lmap s $sides { dict get $s devices c_gn }]]
        lappend rows [list "S2 channel, off, to vcm" [lmap s $sides { dict get $s devices c_a }]]
        lappend rows [list "C_bottom" [lmap s $sides { dict get $s bottom }]]
        lappend rows [list "C_H, from the MIM model's ca and dw" [lmap s $sides { dict get $s c_hold }]]
        lappend rows [list "C_H, the same by ngspice" [lmap s $sides { dict get $s devices c_hold }]]
        lappend rows [list "wiring to the own top plate, added to C_H" [lmap s $sides { dict get $s wiring own }]]
        lappend rows [list "  of which the capm overlap, also in the model" [lmap s $sides { dict get $s pad }]]
        lappend rows [list "junctions as Magic extracts them, less drawn" [lmap s $sides {
            expr {[dict get $s bottom_magic] - [dict get $s bottom]}
        }]]

        set out [format %-48s part]
        foreach s $sides { append out [format " %10s" [dict get $s output]_fF] }
        append out \n
        foreach row $rows {
            lassign $row label values
            append out [format "%-48s" $label]
            foreach value $values { append out [format " %10.4f" [expr {$value * 1e15}]] }
            append out \n
        }
        foreach {key label} {gain "held gain, junctions as drawn" gain_magic "held gain, junctions as Magic extracts them"} {
            append out [format "%-48s" $label]
            foreach s $sides { append out [format " %10.5f" [dict get $s $key]] }
            append out \n
        }
        append out [format "%-48s" "held gain difference, Magic less drawn"]
        foreach s $sides { append out [format " %+10.5f" [expr {[dict get $s gain_magic] - [dict get $s gain]}]] }
        return "$out\n"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "heldgain.tcl"} {
    source [file join $sizing::heldgain::root sizing load.tcl]
    set path [file join $sizing::heldgain::root build extracted sampler.spice]
    if {[catch {
        if {![file exists $path]} { error "$path is missing (signoff extract signoff/sampler.toml sampler)" }
        set schematic [file join $sizing::heldgain::root build spice sampler.spice]
        set dir [file join $sizing::heldgain::root build sizing heldgain]
        set sides [lmap output {voutp voutn} { sizing::heldgain::figures $path $schematic $output $dir }]
        lassign [dict values $sizing::heldgain::corner] process temp vdd
        puts "hand held gain at $process, $temp C, $vdd V, from [file join build extracted sampler.spice]"
        puts -nonewline [sizing::heldgain::table $sides]
    } err]} { puts stderr "heldgain.tcl: $err"; exit 1 }
}
