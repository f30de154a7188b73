source [file join $::root benches probes.tcl]
source [file join $::root tests bench.tcl]

proc probes_text {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

proc probes_decks {} { return [lsort [glob -directory [file join $::root benches] *.sp]] }

proc probes_scratch_file {name text} {
    set path [file join $::scratch probes $name]
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# Magic's own flat extraction of the built sampler, without the net names that signoff takes from LVS
proc probes_magic_flat {{mags {}}} {
    if {$mags eq ""} { set mags [file join $::root build mag] }
    set dir [file join $::scratch probes magic]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir ext.tcl]
    set fh [open $script w]
    puts $fh "drc off\ncd [list $dir]\naddpath [list $mags]\nload sampler\nselect top cell"
    puts $fh "extract path [list $dir]\nextract all\next2spice lvs\next2spice hierarchy off\next2spice subcircuit top on"
    puts $fh "ext2spice -o [list [file join $dir sampler.spice]]\nquit -noprompt"
    close $fh
    catch {exec magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out
    set path [file join $dir sampler.spice]
    if {![file exists $path]} { error "Magic wrote no flat netlist of the sampler: [string range $out end-600 end]" }
    return [probes_text $path]
}

# list and labels
test probes-list-current {sampler/probed.txt is what make probes writes from the decks now} -body {
    expr {[probes_text [file join $::root sampler probed.txt]] eq [probes::text [probes_decks]]}
} -result 1

test probes-list-covers-stress {the list holds the nets inside the blocks that the stress pairs probe} -body {
    set nets [probes::listed [file join $::root sampler probed.txt]]
    lmap net {xbootp.g xbootn.ct xphases.tracka xphases.reseta xphases.clkb tp tn hold} {expr {$net in $nets}}
} -result {1 1 1 1 1 1 1 1}

test probes-labelled-in-sampler {every probed net is a label of the sampler's top cell (R3-3)} -body {
    set labels {}
    foreach line [split [probes_text [file join $::root build mag sampler.mag]] \n] {
        if {[regexp {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $line -> name]} { lappend labels $name }
    }
    set missing {}
    foreach net [probes::listed [file join $::root sampler probed.txt]] {
        if {[probes::flat $net] ni $labels} { lappend missing $net }
    }
    set missing
} -result {}

test probes-magic-names {Magic's own flat extraction of the sampler names every probed net, as under a layout fault} -body {
    probes::unresolved [probes::nets [probes_decks]] [probes_magic_flat]
} -result {}

test probes-magic-names-dummy-removed {under the dummy_removed fault every probed net keeps its own node, so that no wire of the layout shorts two of them} -body {
    set dir [sampler_copy [file join $::scratch probes-fault] dummy_removed.patch]
    foreach cell {bootswitch phases sampler} {
        lassign [layout_build $dir $cell] status log
        if {$status} { error "layout of $cell in the fault's copy failed: [string range $log end-600 end]" }
    }
    probes::unresolved [probes::nets [probes_decks]] [probes_magic_flat [file join $dir build mag]]
} -result {}

test probes-resolve-extracted {every probe of every deck names a node of signoff's extracted sampler (R3-2)} -body {
    lassign [extracted sampler] path
    probes::unresolved [probes::nets [probes_decks]] [probes_text $path]
} -result {}

# the reader and the resolver
test probes-deck-forms {probes are found in either case and with spaces, once each} -body {
    probes::nets [list [file join $::root tests cases probes_deck.sp]]
} -result {tp xbootp.g xphases.track}

test probes-unresolved-named {a probe with no node is named, and pieces of a net resolve} -body {
    probes::unresolved {tp xbootp.g xphases.track xbootn.g early} [probes_text [file join $::root tests cases probes_netlist.spice]]
} -result {xbootn.g}

test probes-unresolved-garbled {a netlist line that is not read fails} -body {
    refuses { probes::unresolved {tp} ".subckt sampler a b\nL1 a b 1n\n.ends\n" } "probes: netlist line 2 is not read*"
} -result 1

test probes-unresolved-outside {a device outside a subcircuit fails} -body {
    refuses { probes::unresolved {tp} "X0 tp a b c model w=1\n" } "probes: netlist line 1 lies outside*"
} -result 1

test probes-unresolved-empty {an empty netlist fails} -body {
    refuses { probes::unresolved {tp} "" } "probes: the netlist holds no node"
} -result 1

test probes-no-deck {no deck fails} -body {
    refuses { probes::nets {} } "probes: no deck given"
} -result 1

test probes-deck-without-probe {decks that probe nothing inside the sampler fail} -body {
    set path [probes_scratch_file none.sp "title\nxdut a b c d e f g 0 sampler\n.control\nlet x = v(voutp)\n.endc\n"]
    refuses { probes::nets [list $path] } "probes: no deck probes a net of xdut"
} -result 1

test probes-deck-missing {a missing deck fails} -body {
    refuses { probes::nets [list [file join $::scratch probes nothere.sp]] } "couldn't open*"
} -result 1

test probes-list-garbled {a list line that is no net name fails} -body {
    set path [probes_scratch_file garbled.txt "# comment\ntp\nxbootp g\n"]
    refuses { probes::listed $path } "probes: * line 3 is no net name*"
} -result 1

test probes-list-empty {a list with no net fails} -body {
    set path [probes_scratch_file empty.txt "# nothing\n\n"]
    refuses { probes::listed $path } "probes: * lists no net"
} -result 1

test probes-list-missing {a missing list fails} -body {
    refuses { probes::listed [file join $::scratch probes nothere.txt] } "couldn't open*"
} -result 1

