set prim_dir [file dirname [file normalize [info script]]]
source [file join $prim_dir rules.tcl]
source [file join $prim_dir common.tcl]
source [file join $prim_dir sets.tcl]
foreach prim_file [lsort [glob [file join $prim_dir *.tcl]]] {
    if {[file tail $prim_file] in {rules.tcl common.tcl sets.tcl load.tcl paint.tcl build.tcl netlist.tcl}} continue
    source $prim_file
}
unset prim_file
