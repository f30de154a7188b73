source [file join $::root sizing load.tcl]

# A bench deck as signoff runs it: the title line, the kit's models at the process, temperature, supply and the
# options of signoff/sampler.toml, the netlist, then the deck's own lines with $ROOT set.
proc bench_deck {bench process temp vdd netlist {extra {}}} {
    set fh [open [file join $::root benches $bench.sp]]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set out "[lindex $lines 0]\n"
    append out ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $process\n"
    append out ".temp $temp\n.option [bench_options]\n.param vdd=$vdd\n.include $netlist\n"
    set body [string map [list {$ROOT} $::root] [join [lrange $lines 1 end] \n]]
    if {$extra ne ""} {
        set at [string first "\n.endc" $body]
        if {$at < 0} { error "bench_deck: $bench has no .endc" }
        set body [string replace $body $at $at "\n$extra\n"]
    }
    append out $body
    return $out
}

proc bench_options {} {
    set fh [open [file join $::root signoff sampler.toml]]; set toml [read $fh]; close $fh
    if {![regexp {\[spice\]\s*\noptions = "([^"]*)"} $toml -> options]} { error "bench_options: no \[spice\] options" }
    return $options
}

# whether signoff/sampler.toml gives BENCH a post script
proc bench_has_post {bench} {
    set fh [open [file join $::root signoff sampler.toml]]; set toml [read $fh]; close $fh
    return [regexp [format {\[\[bench\]\]\s*\nname = "%s"\s*\ndeck = "[^"]*"\s*\npost = } $bench] $toml]
}

# Runs BENCH in DIR and then its post script, if any, with signoff's variables; returns every figure.
proc bench_run {bench process temp vdd dir {netlist {}} {extra {}} {wanted {}}} {
    if {$netlist eq ""} { set netlist [file join $::root build spice sampler.spice] }
    set post [file join $::root benches $bench.tcl]
    set has_post [bench_has_post $bench]
    if {$has_post && ![file exists $post]} { error "bench_run: signoff/sampler.toml names $post, which does not exist" }
    set figures [sizing::spice::simulate [bench_deck $bench $process $temp $vdd $netlist $extra] $dir $bench $wanted]
    if {!$has_post} { return $figures }
    set env [list SIGNOFF_DIR=[file normalize $dir] SIGNOFF_CORNER=$process SIGNOFF_PROCESS=$process \
        SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp]
    set rc [catch {exec env {*}$env tclsh $post 2>@1} out]
    if {$rc} { error "bench_run: $bench.tcl failed: $out" }
    foreach line [split $out \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}
