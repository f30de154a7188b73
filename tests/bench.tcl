source [file join $::root sizing load.tcl]

proc bench_toml {} {
    set fh [open [file join $::root signoff sampler.toml]]; set toml [read $fh]; close $fh
    return $toml
}

# options as a dict, from text such as "reltol=1e-4 gmin=1e-15"; a bare word is a flag with no value
proc options_parse {text} {
    set out {}
    foreach word $text {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set out $key $value
        } elseif {[regexp {^\w+$} $word]} {
            dict set out $word {}
        } else {
            error "options: cannot read the option '$word'"
        }
    }
    return $out
}

# the options of signoff/sampler.toml's [spice] section, with the dict OVERRIDES over them
proc bench_options {{overrides {}}} {
    if {![regexp {\[spice\]\s*\noptions = "([^"]*)"} [bench_toml] -> options]} {
        error "bench_options: no \[spice\] options"
    }
    set merged [dict merge [options_parse $options] $overrides]
    return [join [lmap {key value} $merged { expr {$value eq "" ? $key : "$key=$value"} }]]
}

# The kit's models at PROCESS with resistors and capacitors at RESCAP (low, typical or high), as signoff
# includes them for a corner of the specification. The library's process sections keep both typical.
proc corner_models {process rescap} {
    set files {low {low low} typical {nom typical} high {high high}}
    if {![dict exists $files $rescap]} { error "corner_models: no resistor and capacitor corner '$rescap'" }
    lassign [dict get $files $rescap] parameters rescaps
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set out ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n"
    append out ".param mismatch_factor=1\n"
    set names [list continuous/parameters_fet_$process.spice continuous/parameters_res_$parameters.spice \
        continuous/parameters_cap_$parameters.spice]
    foreach model {global fet bjt diodes resistors capacitors} { lappend names continuous/models_$model.spice }
    lappend names corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${rescaps}__cap_$rescaps.spice rescap/res_${rescaps}__cap_${rescaps}__lin.spice
    foreach name $names {
        set path [file join $lib $name]
        if {![file exists $path]} { error "corner_models: the kit has no $name" }
        append out ".include $path\n"
    }
    return $out
}

# The title line of the deck TEXT, the kit's models at the process, the temperature, OPTIONS, the .param line
# PARAMS (a dict) and the sampler's netlist, then the deck's own lines with $ROOT set and EXTRA control lines
# before its .endc. PROCESS is a process corner, with typical resistors and capacitors, or a list of the
# process and its resistor and capacitor corner.
proc deck_assemble {text process temp params options netlist extra} {
    set lines [split $text \n]
    set out "[lindex $lines 0]\n"
    if {[llength $process] == 2} {
        append out [corner_models {*}$process]
    } else {
        append out ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $process\n"
    }
    append out ".temp $temp\n.option $options\n"
    append out ".param [join [lmap {key value} $params {string cat $key = $value}]]\n.include $netlist\n"
    set body [string map [list {$ROOT} $::root] [join [lrange $lines 1 end] \n]]
    if {$extra ne ""} {
        set at [string first "\n.endc" $body]
        if {$at < 0} { error "deck: no .endc to put the extra lines before" }
        set body [string replace $body $at $at "\n$extra\n"]
    }
    append out $body
    return $out
}

proc deck_read {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# a bench deck as signoff runs it
proc bench_deck {bench process temp vdd netlist {extra {}} {overrides {}}} {
    deck_assemble [deck_read [file join $::root benches $bench.sp]] $process $temp [list vdd $vdd] \
        [bench_options $overrides] $netlist $extra
}

# a deck of tests/cases with PARAMS, the options and the sampler's netlist
proc case_deck {case process temp params {overrides {}}} {
    set text [deck_read [file join $::root tests cases $case]]
    set options [bench_options $overrides]
    # ngspice runs no noise analysis under KLU
    if {[regexp -line -nocase {^\s*\.?noise\s} $text]} { set options [join [lsearch -all -inline -not -exact $options klu]] }
    deck_assemble $text $process $temp $params $options [file join $::root build spice sampler.spice] {}
}

# whether signoff/sampler.toml gives BENCH a post script
proc bench_has_post {bench} {
    return [regexp [format {\[\[bench\]\]\s*\nname = "%s"\s*\ndeck = "[^"]*"\s*\npost = } $bench] [bench_toml]]
}

# Runs BENCH in DIR and then its post script, if any, with signoff's variables; returns every figure.
proc bench_run {bench process temp vdd dir {netlist {}} {extra {}} {wanted {}} {overrides {}}} {
    if {$netlist eq ""} { set netlist [file join $::root build spice sampler.spice] }
    set post [file join $::root benches $bench.tcl]
    set has_post [bench_has_post $bench]
    if {$has_post && ![file exists $post]} { error "bench_run: signoff/sampler.toml names $post, which does not exist" }
    set deck [bench_deck $bench $process $temp $vdd $netlist $extra $overrides]
    set figures [sizing::spice::simulate $deck $dir $bench $wanted]
    if {!$has_post} { return $figures }
    set env [list SIGNOFF_DIR=[file normalize $dir] SIGNOFF_CORNER=[lindex $process 0] SIGNOFF_PROCESS=[lindex $process 0] \
        SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp]
    set rc [catch {exec env {*}$env tclsh $post 2>@1} out]
    if {$rc} { error "bench_run: $bench.tcl failed: $out" }
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

# The track bench with S1's gates read against their inputs just before the step, as gate_p_v and gate_n_v, and
# the inputs as input_p_v and input_n_v: the boosted level of the static track case.
proc track_boost {process temp vdd dir} {
    set extra "let boost_p = v(xdut.xbootp.g) - v(vinp)\nlet boost_n = v(xdut.xbootn.g) - v(vinn)\n"
    append extra "meas tran gate_p find boost_p at=169.9n\nmeas tran gate_n find boost_n at=169.9n\n"
    append extra "meas tran input_p find v(vinp) at=169.9n\nmeas tran input_n find v(vinn) at=169.9n\n"
    foreach name {gate_p gate_n input_p input_n} { append extra "echo \"${name}_v = \$&$name\"\n" }
    bench_run track $process $temp $vdd $dir {} $extra {bw_hz gate_p_v gate_n_v input_p_v input_n_v}
}

# a copy of sampler/ and prims/ in DIR, with the fault PATCH (a file of tests/faults) applied when given
proc sampler_copy {dir {patch {}}} {
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::root sampler] [file join $::root prims] [file join $::root benches] $dir
    if {$patch ne ""} { exec patch -p1 -s -d $dir < [file join $::root tests faults $patch] }
    return $dir
}

# the netlist of CELL that the copy in DIR writes
proc sampler_netlist {dir {cell sampler}} {
    set out [file join $dir $cell.net.spice]
    exec tclsh [file join $dir sampler netlist.tcl] $cell > $out
    return $out
}

# The sampler's netlist in DIR with the subcircuit of its holding array replaced by the extraction of
# caparray_mid, which must be the same array with the same ports.
proc sampler_extracted_hold {dir} {
    lassign [prim::sets::get caparray_mid] prim params
    if {[prim::caparray::check $params] ne [prim::caparray::check $sampler::params::hold]} {
        error "sampler_extracted_hold: caparray_mid is not the holding array of sampler/params.tcl"
    }
    set net [deck_read [file join $::root build spice sampler.spice]]
    set ext [deck_read [extracted caparray_mid]]
    if {![regexp {(?w)^\.subckt caparray_mid ([^\n]*)\n(.*?)\n\.ends caparray_mid} $ext -> ports body]} {
        error "sampler_extracted_hold: the extraction holds no subcircuit caparray_mid"
    }
    set pattern {(?w)^\.subckt sampler_hold ([^\n]*)\n.*?\n\.ends sampler_hold$}
    if {![regexp $pattern $net -> held]} { error "sampler_extracted_hold: the netlist has no subcircuit sampler_hold" }
    if {[string trim $held] ne [string trim $ports]} {
        error "sampler_extracted_hold: the extraction's ports '$ports' are not the subcircuit's '$held'"
    }
    set net [regsub $pattern $net [string map {\\ \\\\ & \\&} ".subckt sampler_hold $ports\n$body\n.ends sampler_hold"]]
    file mkdir $dir
    set path [file join $dir sampler.spice]
    set fh [open $path w]; puts -nonewline $fh $net; close $fh
    return $path
}
