if {$argc != 1} { puts stderr "usage: tclsh sampler/netlist.tcl CELL"; exit 2 }
source [file join [file dirname [file normalize [info script]]] .. prims load.tcl]
source [file join [file dirname [file normalize [info script]]] params.tcl]

namespace eval sampler::netlist {
    variable here [file dirname [file normalize [info script]]]

    proc read_file {path} {
        set fh [open $path]; set text [read $fh]; close $fh
        return $text
    }

    # subcircuit names that the instance lines of TEXT call, in order of first use
    proc called {text} {
        set out {}
        foreach line [split $text \n] {
            if {![regexp -nocase {^x} $line]} continue
            set words [lsearch -all -inline -not -regexp $line {=}]
            if {[llength $words] < 2} { error "netlist: instance line '$line' names no subcircuit" }
            set name [lindex $words end]
            if {$name ni $out} { lappend out $name }
        }
        return $out
    }

    proc defined {text} {
        return [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text]
    }

    # the hand-written cells that CELL needs, itself last
    proc schematics {cell} {
        variable here
        set path [file join $here $cell.spice]
        if {![file exists $path]} { error "netlist: no schematic $path" }
        set text [read_file $path]
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} { error "netlist: $path defines no subcircuit $cell" }
        set out {}
        foreach name [called $text] {
            if {[file exists [file join $here $name.spice]]} {
                foreach below [schematics $name] { if {$below ni $out} { lappend out $below } }
            }
        }
        lappend out $cell
        return $out
    }

    proc emit {cell} {
        variable here
        set cells [sampler::params::cells]
        set parts {}
        set texts {}
        foreach name [schematics $cell] {
            set text [read_file [file join $here $name.spice]]
            lappend texts $text
            foreach called [called $text] {
                if {[dict exists $cells $called]} {
                    if {$called ni $parts} { lappend parts $called }
                } elseif {![file exists [file join $here $called.spice]]} {
                    error "netlist: $name calls $called, which is neither a schematic nor a primitive cell of sampler/params.tcl"
                }
            }
        }
        set out "* $cell: written by sampler/netlist.tcl from sampler/*.spice and sampler/params.tcl\n\n"
        foreach name $parts {
            set entry [dict get $cells $name]
            set prim [lindex $entry 0]
            set text [prim::${prim}::netlist $name [lindex $entry 1]]
            append out [string map {"from prims/sets.tcl" "from sampler/params.tcl"} $text] \n
        }
        append out [join $texts \n]
        return $out
    }
}

if {[catch { puts -nonewline [sampler::netlist::emit [lindex $argv 0]] } err]} {
    puts stderr "sampler/netlist.tcl: $err"
    exit 1
}
