source [file join $::root prims load.tcl]

proc magicrc {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

proc magic_build {set dir} {
    file mkdir $dir
    set env_cell [list CELL=$set OUT=$dir]
    set rc [catch {exec env {*}$env_cell magic -dnull -noconsole -rcfile [magicrc] \
        [file join $::root prims build.tcl] < /dev/null 2>@1} out]
    set mag [file join $dir $set.mag]
    if {$rc || ![file exists $mag]} { error "magic build of $set failed: [string range $out end-600 end]" }
    return $mag
}

proc mag_ports {mag} {
    set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
    set ports {}
    set last ""
    foreach line $lines {
        if {[regexp {^(rlabel|flabel)\s} $line]} { set last [lindex $line end]; continue }
        if {[regexp {^port\s+(\d+)} $line -> n]} { lappend ports [list $n $last] }
    }
    if {![llength $ports]} { error "no port in $mag" }
    set out {}
    foreach p [lsort -integer -index 0 $ports] { lappend out [lindex $p 1] }
    return $out
}

proc subckt_ports {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} { return [string trim $rest] }
    }
    error "no .subckt line"
}

proc devices {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X} $line]} { lappend out $line }
    }
    return $out
}

proc devparam {line key} {
    if {![regexp -nocase "\\m${key}=(\\S+)" $line -> v]} { error "no $key= on '$line'" }
    return $v
}

# flat extraction, as LVS sees it
proc magic_devices {mag} {
    set name [file rootname [file tail $mag]]
    set dir [file join $::scratch ext-$name]
    file mkdir $dir
    set script [file join $dir ext.tcl]
    set fh [open $script w]
    puts $fh "drc off\ncd [list $dir]\naddpath [list [file dirname $mag]]\nload [list $name]\nselect top cell"
    puts $fh "extract path [list $dir]\nextract all\next2spice lvs\next2spice -o [list [file join $dir $name.spice]]\nquit -noprompt"
    close $fh
    set rc [catch {exec magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out]
    set sp [file join $dir $name.spice]
    if {![file exists $sp]} { error "magic extraction of $name wrote no netlist: [string range $out end-600 end]" }
    set fh [open $sp]; set text [read $fh]; close $fh
    return [devices $text]
}

proc refuses {script pattern} {
    if {![catch {uplevel 1 $script} msg]} { return "accepted" }
    if {![string match $pattern $msg]} { return "refused with another message: $msg" }
    return 1
}
