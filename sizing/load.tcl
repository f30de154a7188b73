set sizing_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $sizing_dir] prims load.tcl]
source [file join [file dirname $sizing_dir] sampler params.tcl]
source [file join [file dirname $sizing_dir] benches stress.tcl]
foreach sizing_file {spice devices model hold ron bootcap ktc ronsweep bootloop} {
    source [file join $sizing_dir $sizing_file.tcl]
}
unset sizing_file
