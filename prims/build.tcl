set prim_dir [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $prim_dir load.tcl]
    source [file join $prim_dir paint.tcl]
    set name $env(CELL)
    lassign [prim::sets::get $name] prim params ring
    drc off
    snap internal
    cellname rename (UNNAMED) $name
    prim::${prim}::draw $params
    select top cell
    if {$ring ne ""} {
        if {[info commands ::prim::${ring}::around] eq ""} { error "set $name names '$ring', which is no ring" }
        units microns
        prim::${ring}::around {*}[box values] {}
        select top cell
    }
    file mkdir $env(OUT)
    save [file join $env(OUT) $name]
} err]} {
    puts stderr "build.tcl: $err\n$::errorInfo"
    exit 1
}
exit 0
