source [file join $::root tests bench.tcl]

proc sampler_text {name} {
    set fh [open [file join $::root sampler $name.spice]]; set text [read $fh]; close $fh
    return $text
}

# a copy of sampler/ and prims/ in DIR, with MAP applied to the copy of sampler/NAME.spice
proc sampler_edited {dir map {name sampler}} {
    sampler_copy $dir
    set path [file join $dir sampler $name.spice]
    set fh [open $path]; set text [read $fh]; close $fh
    set changed [string map $map $text]
    if {$changed eq $text} { error "sampler_edited: the map changed nothing" }
    set fh [open $path w]; puts -nonewline $fh $changed; close $fh
    return $dir
}

test sampler-ports "the sampler's ports in the order of every view" -body {
    regexp -line {^\.subckt sampler (.*)$} [sampler_text sampler] -> ports
    set ports
} -result {vinp vinn vcm clk voutp voutn vdd vss}

test sampler-bootswitch-ports "the bootstrapped switch's ports" -body {
    regexp -line {^\.subckt bootswitch (.*)$} [sampler_text bootswitch] -> ports
    set ports
} -result {in out hold vdd vss}

test sampler-phases-ports "the clock-phase generator's ports" -body {
    regexp -line {^\.subckt phases (.*)$} [sampler_text phases] -> ports
    set ports
} -result {clk early earlyb hold reset vdd vss}

# Every element line of the schematics is an instance of a primitive's subcircuit or of another schematic, so no
# source, controlled source, switch or behavioural element is inside the block.
foreach name {sampler bootswitch phases} {
    test sampler-$name-instances-only "$name holds instances of primitive cells and schematics only" -body {
        set cells [dict keys [sampler::params::cells]]
        set bad {}
        foreach line [split [sampler_text $name] \n] {
            if {$line eq "" || [string index $line 0] in {* .}} continue
            if {![regexp -nocase {^x} $line]} { lappend bad $line; continue }
            set called [lindex $line end]
            if {$called ni $cells && $called ni {bootswitch phases}} { lappend bad $line }
        }
        set bad
    } -result {}
}

test sampler-netlist-unknown "the netlist writer refuses an instance of an unknown subcircuit" -body {
    set dir [sampler_edited [file join $::scratch sampler-unknown] {sampler_s3 sampler_s9}]
    set rc [catch {sampler_netlist $dir} out]
    list $rc [string match "*sampler_s9*neither a schematic nor a primitive cell*" $out]
} -result {1 1}

test sampler-netlist-missing "the netlist writer refuses a cell with no schematic" -body {
    set rc [catch {exec tclsh [file join $::root sampler netlist.tcl] nocell} out]
    list $rc [string match "*no schematic*" $out]
} -result {1 1}

test sampler-netlist-cells "the sampler's netlist defines each primitive cell it calls, bootswitch and phases, once" -body {
    set text [exec tclsh [file join $::root sampler netlist.tcl] sampler]
    set names [regexp -all -inline -line {^\.subckt (\S+)} $text]
    set defined {}
    foreach {line name} $names { lappend defined $name }
    list [llength $defined] [llength [lsort -unique $defined]] {*}[lrange $defined end-2 end]
} -result {19 19 bootswitch phases sampler}

test sampler-boot-cap-fifth "the boot_cap_fifth patch cuts the boot capacitor to a fifth by the model" -body {
    set dir [sampler_copy [file join $::scratch boot-fifth] boot_cap_fifth.patch]
    set fifth [exec tclsh << "source [file join $dir prims load.tcl]; source [file join $dir sampler params.tcl]
        puts \[prim::caparray::cap_fF \$sampler::params::boot\]"]
    format %.3f [expr {$fifth / [prim::caparray::cap_fF $sampler::params::boot]}]
} -result 0.200

# The phases swapped on purpose: the hold phase is driven from clk, one stage after it, while S2's early phase
# keeps its four stages, so S1 opens before S2 and the skew must come out negative. The unchanged schematic gives
# a positive one.
test sampler-skew-order "skew_ps is positive as drawn and negative with S1's and S2's phases swapped, at tt" -body {
    set dir [file join $::scratch skew-as-drawn]
    set drawn [bench_run sfdr tt 27 1.2 $dir [file join $::root build spice sampler.spice] {} {idd_ua}]
    set copy [sampler_edited [file join $::scratch skew-swapped] {
        "xholdp vdd hold track2 " "xholdp vdd hold clk "
        "xholdn hold vss track2 " "xholdn hold vss clk "} phases]
    set swapped [bench_run sfdr tt 27 1.2 [file join $copy run] [sampler_netlist $copy] {} {idd_ua}]
    list [expr {[dict get $drawn skew_ps] > 0}] [expr {[dict get $swapped skew_ps] < 0}]
} -result {1 1}

test sampler-bench-post-missing "a bench whose post script signoff names but which is missing fails" -body {
    set saved $::root
    set ::root [file join $::scratch post-missing]
    file delete -force $::root
    file mkdir [file join $::root signoff] [file join $::root benches]
    file copy [file join $saved signoff sampler.toml] [file join $::root signoff]
    file copy [file join $saved benches sfdr.sp] [file join $::root benches]
    set rc [catch {bench_run sfdr tt 27 1.2 [file join $::root run] [file join $saved build spice sampler.spice]} out]
    set ::root $saved
    list $rc [string match "*names*sfdr.tcl, which does not exist*" $out]
} -result {1 1}

test sampler-bench-vcm "every bench sets vcm to the design value of sampler/params.tcl" -body {
    set wrong {}
    foreach deck [lsort [glob -directory [file join $::root benches] *.sp]] {
        set fh [open $deck]; set text [read $fh]; close $fh
        if {![regexp {\mvcm=([0-9.eE+-]+)} $text -> value] || $value != $sampler::params::vcm} {
            lappend wrong [file tail $deck]
        }
    }
    set wrong
} -result {}

test sampler-bench-options "the options of signoff/sampler.toml, an override winning over them, and a garbled option" -body {
    set toml [options_parse [bench_options]]
    set changed [options_parse [bench_options {reltol 1e-5 klu {}}]]
    list [dict exists $toml gmin] [dict get $changed reltol] [dict exists $changed klu] \
        [expr {[dict get $changed gmin] eq [dict get $toml gmin]}] [refuses {options_parse "reltol=1e-4 gmin="} "*cannot read*"]
} -result {1 1e-5 1 1 1}
