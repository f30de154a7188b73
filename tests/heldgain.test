source [file join $::test_dir bench.tcl]
sizing::model::load [file join $::root tests cases devices.txt]

# The held gain is least at ff, where the kit's low MIM corner shrinks the holding capacitors and their wiring
# does not scale. The sfdr bench runs on the schematic with the holding array's extracted netlist in place of
# its subcircuit, and the figure is printed with its margin to the held_gain row.
proc held_gain_row {} {
    if {![regexp {\[\[spec\]\]\s*\nname = "held_gain"\s*\n(?:\w+ = [^\n]*\n)*?min = (\S+)\s*\nmax = (\S+)} [bench_toml] -> low high]} {
        error "held_gain_row: signoff/sampler.toml has no held_gain row with min and max"
    }
    return [list $low $high]
}

proc held_gain_margin {gain} {
    lassign [held_gain_row] low high
    return [expr {min($gain - $low, $high - $gain)}]
}

test heldgain-row-read {the held_gain row's bounds are read from signoff/sampler.toml} -body {
    held_gain_row
} -result {-1.00 -0.75}

test heldgain-margin-inside {a gain inside the row has a positive margin to the nearer bound} -body {
    list [format %.3f [held_gain_margin -0.80]] [format %.3f [held_gain_margin -0.95]]
} -result {0.050 0.050}

test heldgain-margin-just-past {a gain just past either bound has a negative margin} -body {
    list [expr {[held_gain_margin -0.749] < 0}] [expr {[held_gain_margin -1.001] < 0}]
} -result {1 1}

test heldgain-extracted-hold-netlist {the netlist with the extracted array holds its wiring capacitors and no sampler_hold units} -body {
    set path [sampler_extracted_hold [file join $::scratch heldgain-netlist]]
    set text [deck_read $path]
    set body [lindex [regexp -inline {(?w)^\.subckt sampler_hold [^\n]*\n.*?\n\.ends sampler_hold} $text] 0]
    list [expr {[regexp -all -line {^C\S+ b1 b2 } $body] > 0}] [regexp -all {\.subckt sampler_hold} $text]
} -result {1 1}

# the sfdr bench at ff, 1.32 V and TEMP on the schematic with the extracted holding array, run once a case
proc held_gain_run {name temp} {
    if {![info exists ::held_gain_runs($name)]} {
        set dir [file join $::scratch heldgain-$name]
        set net [sampler_extracted_hold $dir]
        set ::held_gain_runs($name) [bench_run sfdr {ff low} $temp 1.32 $dir $net {} {idd_ua}]
    }
    return $::held_gain_runs($name)
}

foreach {name temp} {ff_hot 85 ff_cold -40} {
    test heldgain-extracted-array-$name "the held gain at $name with the holding array's extracted parasitics lies inside the held_gain row" -body {
        set gain [dict get [held_gain_run $name $temp] held_gain]
        set margin [held_gain_margin $gain]
        puts "heldgain: $name, extracted holding array: held_gain [format %.4f $gain], margin [format %+.4f $margin] to the row"
        expr {$margin > 0 ? 1 : "held gain $gain outside the row, margin $margin"}
    } -result 1

    # The hand figure of sizing/hold.tcl with no routing allowance, against the bench: a band of 0.02 leaves
    # out a halved parasitic and a gain of the wrong sign.
    test heldgain-hand-$name "the hand held gain at $name without routing lies within 0.02 of the bench with the extracted array" -body {
        set gain [dict get [held_gain_run $name $temp] held_gain]
        set route $sizing::hold::route_bottom
        set sizing::hold::route_bottom 0.0
        set hand [sizing::hold::gain [sizing::hold::capacitor $sampler::params::hold low] \
            [sizing::ron::s2_load ff $temp $sampler::params::vcm [dict get $sampler::params::s2 w]]]
        set sizing::hold::route_bottom $route
        puts "heldgain: $name, hand [format %.4f [expr {-$hand}]] against the bench [format %.4f $gain]"
        expr {abs(-$hand - $gain) <= 0.02 ? 1 : "hand [expr {-$hand}] against the bench $gain"}
    } -result 1
}

# The sizing's output wiring budget at ff_hot, added from each output to vss in the schematic with the extracted
# holding array: the held gain must land on the row's bound. A budget off by a factor of 2 moves the gain by
# about 0.02.
test heldgain-budget-ff_hot {the sfdr bench at ff_hot with the sizing's output wiring budget on each output gives a held gain within 0.005 of -0.75} -body {
    set budget [sizing::hold::budget [sizing::hold::capacitor $sampler::params::hold low] \
        [sizing::ron::s2_load ff 85 $sampler::params::vcm [dict get $sampler::params::s2 w]] [sizing::ron::input gain_row]]
    set dir [file join $::scratch heldgain-budget-ff_hot]
    set net [sampler_extracted_hold $dir]
    set text [deck_read $net]
    set wiring "cwirep voutp vss [format %.4e $budget]\ncwiren voutn vss [format %.4e $budget]\n.ends sampler"
    set count [regsub -line {^\.ends sampler$} $text $wiring text]
    if {$count != 1} { error "the netlist has $count subcircuits sampler" }
    set fh [open $net w]; puts -nonewline $fh $text; close $fh
    set gain [dict get [bench_run sfdr {ff low} 85 1.32 $dir $net {} {idd_ua}] held_gain]
    puts "heldgain: ff_hot, extracted holding array and [format %.2f [expr {$budget * 1e15}]] fF on each output: held_gain [format %.4f $gain]"
    expr {abs($gain + [sizing::ron::input gain_row]) <= 0.005 ? 1 : "held gain $gain, not within 0.005 of -[sizing::ron::input gain_row]"}
} -result 1
