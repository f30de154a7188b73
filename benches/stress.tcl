namespace eval stress {
    # kit devices and their terminals in instance order
    variable kit {
        sky130_fd_pr__nfet_01v8_lvt {d g s b}
        sky130_fd_pr__pfet_01v8_lvt {d g s b}
        sky130_fd_pr__cap_mim_m3_1 {c0 c1}
    }

    # every bench instantiates the block as `xdut vinp vinn vcm clk voutp voutn vdd 0 sampler`
    variable top sampler
    variable instance xdut
    variable ports {vinp vinn vcm clk voutp voutn vdd vss}
    variable bench_nets {vinp vinn vcm clk voutp voutn vdd 0}

    # the lines of TEXT with continuations joined, each with its line number
    proc lines {text} {
        set out {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {[string index $line 0] eq "+"} {
                if {![llength $out]} { error "line $number: continuation with no line before it" }
                lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
                continue
            }
            lappend out [list $number $line]
        }
        return $out
    }

    # subcircuit name -> dict of ports and instances {line name nodes model params}
    proc parse {text} {
        set cells {}
        set current ""
        foreach entry [lines $text] {
            lassign $entry number line
            set line [string tolower $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]

            if {[lindex $words 0] eq ".subckt"} {
                if {$current ne ""} { error "line $number: .subckt inside subcircuit $current" }
                set current [lindex $words 1]
                if {$current eq ""} { error "line $number: .subckt without a name" }
                if {[dict exists $cells $current]} { error "line $number: subcircuit $current is defined twice" }
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                if {[llength $ports] != [llength [lsort -unique $ports]]} {
                    error "line $number: subcircuit $current names a port twice"
                }
                dict set cells $current [dict create ports $ports instances {} line $number]
                continue
            }

            if {[lindex $words 0] eq ".ends"} {
                if {$current eq ""} { error "line $number: .ends outside a subcircuit" }
                if {[llength $words] > 2 || ([llength $words] == 2 && [lindex $words 1] ne $current)} {
                    error "line $number: '$line' does not close subcircuit $current"
                }
                set current ""
                continue
            }

            if {[string index $line 0] eq "x"} {
                if {$current eq ""} { error "line $number: instance outside a subcircuit: '$line'" }
                set first [lsearch -glob $words *=*]
                if {$first < 0} { set first [llength $words] }
                foreach word [lrange $words $first end] {
                    if {![regexp {^[^=]+=[^=]+$} $word]} { error "line $number: parameter '$word' in '$line' is garbled" }
                }
                if {$first < 3} { error "line $number: instance '$line' has no node or no subcircuit" }
                set name [lindex $words 0]
                set nodes [lrange $words 1 $first-2]
                set model [lindex $words $first-1]
                foreach known [dict get $cells $current instances] {
                    if {[lindex $known 1] eq $name} { error "line $number: instance $name twice in subcircuit $current" }
                }
                set params [concat {*}[lmap word [lrange $words $first end] { split $word = }]]
                dict with cells $current { lappend instances [list $number $name $nodes $model $params] }
                continue
            }

            error "line $number: cannot read '$line'"
        }
        if {$current ne ""} { error "subcircuit $current has no .ends" }
        return $cells
    }

    # refuses an instance of an unknown subcircuit or with the wrong number of nodes, anywhere in the file
    proc check {cells} {
        variable kit
        dict for {cell body} $cells {
            if {[dict exists $kit $cell]} { error "line [dict get $body line]: subcircuit $cell shadows a kit device" }
            foreach entry [dict get $body instances] {
                lassign $entry number name nodes model
                if {[dict exists $kit $model]} {
                    set terminals [dict get $kit $model]
                } elseif {[dict exists $cells $model]} {
                    set terminals [dict get $cells $model ports]
                } else {
                    error "line $number: $name in $cell calls $model, neither a kit device nor a subcircuit of the file"
                }
                if {[llength $nodes] != [llength $terminals]} {
                    error "line $number: $name in $cell gives [llength $nodes] nodes to $model, which has [llength $terminals]"
                }
            }
        }
    }

    # ngspice's node name for NODE inside the instance PATH, whose ports map to nets by MAP
    proc net {node path map} {
        if {$node in {0 gnd}} { return 0 }
        if {[dict exists $map $node]} { return [dict get $map $node] }
        return $path.$node
    }

    # leaf devices below CELL as {device model {terminal net ...} params}
    proc flatten {cells cell path nets {above {}}} {
        variable kit
        if {$cell in $above} { error "subcircuit $cell calls itself through [join $above { -> }]" }
        set map {}
        foreach port [dict get $cells $cell ports] net $nets { dict set map $port $net }
        set out {}
        foreach entry [dict get $cells $cell instances] {
            lassign $entry number name nodes model params
            set below {}
            foreach node $nodes { lappend below [net $node $path $map] }
            if {[dict exists $kit $model]} {
                set terminals {}
                foreach terminal [dict get $kit $model] node $below { lappend terminals $terminal $node }
                lappend out [list $path.$name $model $terminals $params]
            } else {
                lappend out {*}[flatten $cells $model $path.$name $below [concat $above $cell]]
            }
        }
        return $out
    }

    # unordered net pairs across device terminals, first seen first, as {net net device terminals}
    proc pairs {devices} {
        set seen {}
        set out {}
        foreach device $devices {
            lassign $device name model terminals
            if {[dict size $terminals] == 2} {
                set combinations [list [dict keys $terminals]]
            } else {
                set combinations {{d g} {g s} {d s} {g b} {d b} {s b}}
            }
            foreach combination $combinations {
                lassign $combination first second
                set a [dict get $terminals $first]
                set b [dict get $terminals $second]
                if {$a eq $b} continue
                set key [lsort [list $a $b]]
                if {[dict exists $seen $key]} continue
                dict set seen $key 1
                lappend out [list $a $b $name $first-$second]
            }
        }
        return $out
    }

    proc probe {net} { expr {$net eq "0" ? "" : "v($net)"} }

    proc difference {a b} {
        if {$a eq "0"} { return [probe $b] }
        if {$b eq "0"} { return [probe $a] }
        return "[probe $a] - [probe $b]"
    }

    # the lines that fence the generated probes in the control block of a deck
    variable first_line "* stress probes: generated by benches/stress.tcl with make stress, do not edit"
    variable last_line "* end of stress probes"

    proc block {pairs} {
        variable first_line; variable last_line
        return "$first_line\n[measures $pairs]$last_line\n"
    }

    # line indices of the two fence lines in the lines of a deck
    proc fence {lines} {
        variable first_line; variable last_line
        set starts [lsearch -all -exact $lines $first_line]
        set ends [lsearch -all -exact $lines $last_line]
        if {![llength $starts]} { error "no line '$first_line'" }
        if {[llength $starts] > 1} {
            error "lines [join [lmap i $starts { expr {$i + 1} }] {, }] each start the stress probes"
        }
        if {[llength $ends] != 1} { error "[llength $ends] lines '$last_line', not one" }
        set start [lindex $starts 0]
        set end [lindex $ends 0]
        if {$end < $start} {
            error "line [expr {$end + 1}] ends the stress probes before line [expr {$start + 1}] starts them"
        }
        return [list $start $end]
    }

    # the deck TEXT with BLOCK in place of its stress probes, fence lines included
    proc splice {text block} {
        set lines [split $text \n]
        lassign [fence $lines] start end
        return [join [lreplace $lines $start $end {*}[split [string trimright $block \n] \n]] \n]
    }

    # the deck TEXT without its stress probes
    proc strip {text} {
        set lines [split $text \n]
        lassign [fence $lines] start end
        return [join [lreplace $lines $start $end] \n]
    }

    # the label of one pair
    proc label {pair} {
        lassign $pair a b device terminals
        return "$a to $b ($device $terminals)"
    }

    # Control lines that print the greatest of PAIRS over the run as vstress_v, or no vstress_v if a probe fails.
    # Each pair's greatest voltage goes into one element of a vector that starts at -1, and a probe that names no
    # vector leaves its element there, since ngspice goes on after the error.
    proc measures {pairs} {
        set count [llength $pairs]
        set out "let stress = vector($count) * 0 - 1\n"
        set k 0
        foreach pair $pairs {
            lassign $pair a b
            append out "* pair $k: [label $pair]\n"
            append out "let stress\[$k\] = vecmax(abs([difference $a $b]))\n"
            incr k
        }
        append out "let stress_missing = 0\nlet stress_worst = 0\nlet stress_k = 0\n"
        append out "while stress_k < $count\n"
        append out "if stress\[stress_k\] < 0\n"
        append out "let stress_missing = stress_missing + 1\n"
        append out "echo \"stress: error: no vector for pair \$&stress_k\"\n"
        append out "end\n"
        append out "if stress\[stress_k\] > stress\[stress_worst\]\n"
        append out "let stress_worst = stress_k\n"
        append out "end\n"
        append out "let stress_k = stress_k + 1\n"
        append out "end\n"
        append out "echo \"terminal pairs measured: $count\"\n"
        append out "if stress_missing > 0\n"
        append out "echo \"stress: error: \$&stress_missing terminal pairs had no vector, vstress_v is not printed\"\n"
        append out "else\n"
        append out "let vstress = vecmax(stress)\n"
        append out "echo \"greatest terminal pair: \$&stress_worst\"\n"
        append out "echo \"vstress_v = \$&vstress\"\n"
        append out "end\n"
        return $out
    }

    # terminal pairs of the sampler in the netlist file PATH, as the benches instantiate it
    proc netlist_pairs {path} {
        variable top; variable instance; variable ports; variable bench_nets
        if {![file readable $path]} { error "cannot read the netlist $path" }
        set fh [open $path]; set text [read $fh]; close $fh

        if {[catch {set cells [parse $text]; check $cells} err]} { error "$path, $err" }
        if {![dict exists $cells $top]} { error "$path defines no subcircuit $top" }
        if {[dict get $cells $top ports] ne $ports} {
            error "$top has ports {[dict get $cells $top ports]}, the benches expect {$ports}"
        }

        set pairs [pairs [flatten $cells $top $instance $bench_nets]]
        if {![llength $pairs]} { error "$top has no terminal pair on two nets" }
        return $pairs
    }

    proc generate {path} { return [block [netlist_pairs $path]] }

    # Writes the probes of the netlist NETLIST into every deck of DECKS. Every deck is read and spliced before
    # any is written, so that one garbled deck leaves all of them as they were.
    proc write {netlist decks} {
        set block [generate $netlist]
        set out {}
        foreach deck $decks {
            if {![file readable $deck]} { error "cannot read the deck $deck" }
            set fh [open $deck]; set text [read $fh]; close $fh
            if {[catch {splice $text $block} spliced]} { error "$deck: $spliced" }
            if {$spliced ne $text} { lappend out $deck $spliced }
        }
        foreach {deck text} $out {
            set fh [open $deck.tmp w]; puts -nonewline $fh $text; close $fh
            file rename -force $deck.tmp $deck
        }
        return [dict keys $out]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1} { puts stderr "usage: tclsh benches/stress.tcl NETLIST \[DECK ...\]"; exit 2 }
    set code [catch {
        if {$argc == 1} {
            puts -nonewline [stress::generate [lindex $argv 0]]
        } else {
            foreach deck [stress::write [lindex $argv 0] [lrange $argv 1 end]] { puts "wrote $deck" }
        }
    } err]
    if {$code} {
        puts stderr "benches/stress.tcl: $err"
        exit 1
    }
}
