if {$argc != 1} { puts stderr "usage: tclsh prims/netlist.tcl SET"; exit 2 }
source [file join [file dirname [file normalize [info script]]] load.tcl]
set name [lindex $argv 0]
if {[catch {
    lassign [prim::sets::get $name] prim params
    puts -nonewline [prim::${prim}::netlist $name $params]
} err]} { puts stderr "netlist.tcl: $err"; exit 1 }
