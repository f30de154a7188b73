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

# the hand held gain of the extracted sampler at tt, against the sfdr bench
source [file join $::root sizing heldgain.tcl]

proc heldgain_case {name} { return [file join $::root tests cases $name] }

proc heldgain_wiring {name output} {
    sizing::heldgain::wiring [parasitics::capacitors [parasitics::read_file [heldgain_case $name]]] $output
}

# the wiring dict in fF, four decimals
proc heldgain_fF {wiring} {
    dict map {key value} $wiring {
        if {$key eq "fixed"} { dict map {net c} [lsort -stride 2 $value] { format %.4f [expr {$c * 1e15}] } } else { format %.4f [expr {$value * 1e15}] }
    }
}

test heldgain-synthetic-voutp {the wiring on voutp of the made-up netlist is sorted and summed as by hand} -body {
    heldgain_fF [heldgain_wiring heldgain_netlist.spice voutp]
} -result {own 2.0000 cross 0.3000 opposite 0.7000 fixed {early 0.2000 earlyb 0.6000 vcm 0.8000 vss 4.5000}}

test heldgain-synthetic-voutn {the wiring on voutn of the made-up netlist is sorted and summed as by hand} -body {
    heldgain_fF [heldgain_wiring heldgain_netlist.spice voutn]
} -result {own 1.5000 cross 0.4000 opposite 0.7000 fixed {vss 4.0000}}

# By hand, with C_H 60 fF and 7 fF of devices: C_bottom = 0.3 + 2 x 0.7 + 4.5 + 0.8 + 0.6 + 0.2 + 7 = 14.8 fF
# and the gain -(60 + 2.0 - 0.3) / (60 + 2.0 + 14.8). The voutn coupling counted once moves the gain by 0.0074
# and a cross coupling with its sign swapped by 0.0078, both far outside 1e-6.
proc heldgain_synthetic {} {
    set wiring [heldgain_wiring heldgain_netlist.spice voutp]
    return [list [sizing::heldgain::bottom $wiring 7e-15] [sizing::heldgain::gain 60e-15 $wiring 7e-15]]
}

test heldgain-synthetic-gain {C_bottom and the held gain of the made-up netlist equal the hand figures} -body {
    lassign [heldgain_synthetic] bottom gain
    set hand [expr {-(60 + 2.0 - 0.3) / (60 + 2.0 + 14.8)}]
    list [format %.6f [expr {$bottom * 1e15}]] [expr {abs($gain - $hand) < 1e-6 ? 1 : "gain $gain, by hand $hand"}]
} -result {14.800000 1}

test heldgain-synthetic-opposite-once {a gain with the other output's coupling counted once lies outside the tolerance} -body {
    lassign [heldgain_synthetic] bottom gain
    set once [expr {-(60 + 2.0 - 0.3) / (60 + 2.0 + 14.8 - 0.7)}]
    expr {abs($gain - $once) > 1e-6}
} -result 1

test heldgain-synthetic-cross-sign {a gain with the other top plate's coupling of the wrong sign lies outside the tolerance} -body {
    lassign [heldgain_synthetic] bottom gain
    set swapped [expr {-(60 + 2.0 + 0.3) / (60 + 2.0 + 14.8)}]
    expr {abs($gain - $swapped) > 1e-6}
} -result 1

test heldgain-no-output {a netlist with nothing on voutp is refused} -body {
    refuses {heldgain_wiring heldgain_nooutput.spice voutp} "heldgain: no capacitor touches voutp"
} -result 1

test heldgain-garbled {a netlist with a garbled capacitor value is refused} -body {
    refuses {heldgain_wiring heldgain_garbled.spice voutp} "line 11: '8e-16x' is not a SPICE number"
} -result 1

test heldgain-unknown-net {a coupling from voutp to a net whose swing in hold is not known is refused} -body {
    refuses {heldgain_wiring heldgain_unknown.spice voutp} "heldgain: voutp couples to vinp, which is neither fixed*"
} -result 1

test heldgain-unknown-output {an output that the sampler does not have is refused} -body {
    refuses {heldgain_wiring heldgain_netlist.spice vout} "heldgain: no output 'vout'*"
} -result 1

# one run of the device deck, with a planted figure or one left out
proc heldgain_run {} {
    return {c_a_f -1.5e-17 c_g_f 1.14e-15 c_gn_f 2.82e-15 c_body_f 3.81e-15 c_total_f 7.755e-15 c_hold_f 6.0e-14
        junction_s2_f 1.41e-15 junction_dummy_f 1.86e-15}
}

test heldgain-device-parts {the device figures of a whole run are read} -body {
    dict get [sizing::heldgain::device_parts [heldgain_run]] c_total
} -result 7.755e-15

test heldgain-device-missing {a device run without one of its figures is refused} -body {
    refuses {sizing::heldgain::device_parts [dict remove [heldgain_run] c_gn_f]} "heldgain: the device run printed no c_gn_f"
} -result 1

test heldgain-device-garbled {a device figure that is not a number is refused} -body {
    refuses {sizing::heldgain::device_parts [dict replace [heldgain_run] junction_s2_f nan]} "heldgain: junction_s2_f = 'nan' is not a number"
} -result 1

test heldgain-device-unbalanced {device figures whose parts do not add up to the total from b are refused} -body {
    refuses {sizing::heldgain::device_parts [dict replace [heldgain_run] c_gn_f 1.41e-15]} "heldgain: the capacitances from b*"
} -result 1

test heldgain-bench-output {held_gain is read from the line that signoff sim prints} -body {
    sizing::heldgain::bench_gain "sfdr tt: idd_ua=23.424, held_gain=-0.76848, skew_ps=482.34\nrow held_gain, met: -0.76848"
} -result -0.76848

test heldgain-bench-output-missing {a run of the bench that printed no held_gain fails} -body {
    refuses {sizing::heldgain::bench_gain "sfdr tt: idd_ua=23.424, skew_ps=482.34\nrow sfdr, met"} "heldgain: the bench printed no held_gain"
} -result 1

test heldgain-bench-output-garbled {a held_gain that is not a number fails, nan included} -body {
    list [refuses {sizing::heldgain::bench_gain "sfdr tt: held_gain=-0.7x8, skew_ps=482.34"} "*which is not a number"] \
        [refuses {sizing::heldgain::bench_gain "sfdr tt: held_gain=nan, skew_ps=482.34"} "*which is not a number"]
} -result {1 1}

# planted bench figures around a hand gain of -0.76, on both sides of it
test heldgain-agree-just-past {a bench gain 5.05 % of itself away from the hand gain, either side, does not agree} -body {
    list [sizing::heldgain::agrees -0.76 [expr {-0.76 / 1.0505}] 0.05] [sizing::heldgain::agrees -0.76 [expr {-0.76 / 0.9495}] 0.05]
} -result {0 0}

test heldgain-agree-just-inside {a bench gain 4.95 % of itself away from the hand gain, either side, agrees} -body {
    list [sizing::heldgain::agrees -0.76 [expr {-0.76 / 1.0495}] 0.05] [sizing::heldgain::agrees -0.76 [expr {-0.76 / 0.9505}] 0.05]
} -result {1 1}

test heldgain-agree-sign {a hand gain of the wrong sign does not agree} -body {
    sizing::heldgain::agrees 0.76 -0.76 0.05
} -result 0

# the hand figures of voutp on the extracted sampler, made once
proc heldgain_hand {} {
    if {![info exists ::heldgain_hand]} {
        set path [lindex [extracted sampler] 0]
        set ::heldgain_hand [sizing::heldgain::figures $path [file join $::root build spice sampler.spice] voutp \
            [file join $::scratch heldgain-devices]]
    }
    return $::heldgain_hand
}

test heldgain-hold-two-ways {C_H from the MIM model's coefficients lies within 0.1 % of ngspice's figure} -body {
    set hand [heldgain_hand]
    set model [dict get $hand c_hold]
    set spice [dict get $hand devices c_hold]
    expr {abs($model - $spice) <= 1e-3 * $spice ? 1 : "model $model F, ngspice $spice F"}
} -result 1

test heldgain-magic-two-ways {the junction that Magic's extraction adds or takes off, from the ac run and from the junctions at the operating point, agree within 1 %} -body {
    set hand [heldgain_hand]
    set ac [expr {[dict get $hand extracted c_total] - [dict get $hand devices c_total]}]
    set op [expr {[dict get $hand extracted junction_dummy] + [dict get $hand extracted junction_s2] \
        - [dict get $hand devices junction_dummy] - [dict get $hand devices junction_s2]}]
    puts "heldgain: junctions as Magic extracts them less drawn: [format %.4f [expr {$ac * 1e15}]] fF by ac,\
        [format %.4f [expr {$op * 1e15}]] fF at the operating point"
    expr {$op != 0 && abs($ac - $op) <= 0.01 * abs($op) ? 1 : "ac $ac F, operating point $op F"}
} -result 1

test heldgain-extracted-widths {an extraction whose S2 on voutp differs from the schematic's is refused} -body {
    refuses {sizing::heldgain::figures [heldgain_case heldgain_netlist.spice] [file join $::root build spice sampler.spice] \
        voutp [file join $::scratch heldgain-widths]} "heldgain: S2 on voutp is extracted with widths*"
} -result 1

# The sfdr bench on the extracted sampler at tt, as signoff runs it (about 3.5 minutes on one core).
test heldgain-bench-tt {the hand held gain of voutp at tt lies within 5 % of the sfdr bench's on the extracted sampler} -body {
    set hand [heldgain_hand]
    set here [pwd]
    cd $::root
    set rc [catch {exec signoff sim signoff/sampler.toml sfdr --corner tt 2>@1} out options]
    cd $here
    if {$rc} { error "signoff sim sfdr --corner tt failed ([dict get $options -errorcode]): [string range $out end-600 end]" }
    set bench [sizing::heldgain::bench_gain $out]
    set gain [dict get $hand gain]
    puts "heldgain: tt, hand [format %.5f $gain] (junctions as Magic extracts them [format %.5f [dict get $hand gain_magic]])\
        against the bench [format %.5f $bench], [format %+.2f [expr {100 * ($gain - $bench) / abs($bench)}]] %"
    expr {[sizing::heldgain::agrees $gain $bench 0.05] ? 1 : "hand $gain against the bench $bench"}
} -result 1
