set prim_dir [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] prims]
source [file join $prim_dir load.tcl]
source [file join $prim_dir paint.tcl]
interp alias {} rect {} ::prim::rect
set out $env(OUT)
file mkdir $out
addpath $out
drc off
snap internal

proc start {name} {
    ::magic::cellname create $name
    ::magic::load $name
}

proc finish {name} {
    ::magic::select top cell
    ::magic::save [file join $::out $name]
}
