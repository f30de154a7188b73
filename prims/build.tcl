# Magic batch script: draws parameter set $env(CELL) (prims/sets.tcl) into a new cell of that name and saves
# it as $env(OUT)/CELL.mag. Run by the Makefile:
#   CELL=switch_min OUT=build/mag magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc prims/build.tcl
set prim_dir [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $prim_dir load.tcl]
    source [file join $prim_dir paint.tcl]
    set name $env(CELL)
    lassign [prim::sets::get $name] prim params
    drc off
    snap internal
    cellname rename (UNNAMED) $name
    prim::${prim}::draw $params
    select top cell
    file mkdir $env(OUT)
    save [file join $env(OUT) $name]
} err]} {
    puts stderr "build.tcl: $err\n$::errorInfo"
    exit 1
}
exit 0
