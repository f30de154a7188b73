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

# Runs SCRIPT while this process holds the lock file LOCK, waiting for it at most WAITS times 0.5 s. Tcl's
# file mkdir does not fail on a folder that exists, so the lock is a file opened with EXCL. A lock whose holder
# has ended is not taken over, because two waiters could both take it.
proc locked {lock waits script} {
    file mkdir [file dirname $lock]
    for {set wait 0} {[catch {open $lock {WRONLY CREAT EXCL}} fh options]} {incr wait} {
        if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} { error "locked: cannot make $lock: $fh" }
        set holder ""
        catch {set f [open $lock]; set holder [string trim [read $f]]; close $f}
        if {[string is integer -strict $holder] && ![file exists /proc/$holder]} {
            error "locked: $lock is held by process $holder, which has ended; remove the file"
        }
        if {$wait >= $waits} {
            error "locked: $lock was not freed after $waits waits of 0.5 s (held by process '$holder')"
        }
        after 500
    }
    puts $fh [pid]
    close $fh
    try {
        uplevel 1 $script
    } finally {
        file delete $lock
    }
}

# signoff's extraction of each CELL, made again when it is missing or older than the cell's layout or netlist
# in build/; returns the paths in build/extracted. The test files that run at once share build/extract.lock, so
# that no two of them run signoff extract together. A fresh extraction, which another file may be reading, is
# not made again.
proc extracted {args} {
    if {![llength $args]} { error "extracted: no cell named" }
    set paths {}
    foreach cell $args {
        foreach input [list mag/$cell.mag spice/$cell.spice] {
            if {![file exists [file join $::root build $input]]} { error "extracted: build/$input is not built (make views)" }
        }
        lappend paths [file join $::root build extracted $cell.spice]
    }
    locked [file join $::root build extract.lock] 600 {
        set stale {}
        foreach cell $args path $paths {
            set newest [expr {max([file mtime [file join $::root build mag $cell.mag]],
                [file mtime [file join $::root build spice $cell.spice]])}]
            if {![file exists $path] || [file mtime $path] < $newest} { dict set stale $cell [list $path $newest] }
        }
        if {[dict size $stale]} {
            set here [pwd]
            cd $::root
            set rc [catch {exec signoff extract signoff/sampler.toml {*}[dict keys $stale] 2>@1} out]
            cd $here
            if {$rc} { error "extracted: signoff extract [dict keys $stale] failed: [string range $out end-600 end]" }
            dict for {cell found} $stale {
                lassign $found path newest
                if {![file exists $path] || [file mtime $path] < $newest} {
                    error "extracted: signoff extract left no fresh build/extracted/$cell.spice: [string range $out end-600 end]"
                }
            }
        }
    }
    return $paths
}

# builds CELL with sampler/layout.tcl of the copy in DIR into DIR/build/mag; returns {status output}
proc layout_build {dir cell} {
    file mkdir [file join $dir build mag]
    set rc [catch {exec env CELL=$cell OUT=[file join $dir build mag] magic -dnull -noconsole -rcfile [magicrc] \
        [file join $dir sampler layout.tcl] < /dev/null 2>@1} out opts]
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "layout.tcl did not run: $out" }
        set status [lindex $code 2]
    }
    return [list $status $out]
}
