source [file join $::root sizing load.tcl]

proc hold_file {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# parasitics of the two sides as the extraction would give them, fF
proc hold_parasitics {cases} {
    set caps {}
    foreach {a b value} $cases { dict set caps [lsort [list $a $b]] [expr {$value * 1e-15}] }
    return [dict create 1 [sizing::hold::side $caps 1] 2 [sizing::hold::side $caps 2]]
}

# runs SCRIPT with the holding array's parasitics set to CASES, then restores them
proc with_parasitics {cases script} {
    set kept $sizing::hold::extracted
    set sizing::hold::extracted [hold_parasitics $cases]
    set rc [catch {uplevel 1 $script} out]
    set sizing::hold::extracted $kept
    return -code $rc $out
}

# the metal4 pad is taken off the plates' own wiring, so an own wiring equal to it counts as none
proc pad_fF {} { return [expr {[sizing::hold::pad_count $sampler::params::hold] * 1e15}] }

test hold-mim-low {the kit's low MIM corner gives ca 1.78 fF/um2 and dw 0.055 um, so 4 units of 2.59 um make 49.81 fF} -body {
    set m [sizing::hold::mim low]
    list [format %.3f [expr {[dict get $m sw_cap_mim_ca] * 1e15}]] [format %.3f [dict get $m sw_cap_mim_dw]] \
        [format %.2f [expr {[sizing::hold::capacitor {caps 2 units 4 w 2.59 l 2.59} low] * 1e15}]]
} -result {1.780 0.055 49.81}

test hold-mim-order {the low, nominal and high corners give rising capacitors} -body {
    set c [lmap corner {low nominal high} { sizing::hold::capacitor $sampler::params::hold $corner }]
    expr {[lindex $c 0] < [lindex $c 1] && [lindex $c 1] < [lindex $c 2]}
} -result 1

test hold-mim-unknown {a capacitor corner the kit does not have is refused} -body {
    refuses {sizing::hold::mim nokit} "*no capacitor corner 'nokit'*"
} -result 1

test hold-mim-garbled {a library whose capacitor parameters are not in the form read fails} -body {
    set dir [file join $::scratch hold-lib]
    file mkdir [file join $dir continuous]
    hold_file hold-lib/sky130.lib.spice "* library\n.lib ll\n.param corner_factor=1\n.include continuous/parameters_cap_low.spice\n.endl ll\n"
    hold_file hold-lib/continuous/parameters_cap_low.spice ".param sw_cap_mim_ca = 1.78e-15\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*-9.5e-08}\n"
    rename sizing::hold::library sizing::hold::library_kit
    proc sizing::hold::library {} [list return [file join $dir sky130.lib.spice]]
    set rc [refuses {sizing::hold::mim low} "*sw_cap_mim_ca in a form that is not read here*"]
    rename sizing::hold::library {}
    rename sizing::hold::library_kit sizing::hold::library
    set rc
} -result 1

test hold-pad-count {the metal4 pad of 4 units of 2.59 um at Magic's 84.03 aF/um2 is 2.25 fF} -body {
    format %.2f [expr {[sizing::hold::pad_count {caps 2 units 4 w 2.59 l 2.59}] * 1e15}]
} -result 2.25

test hold-read-garbled {an extracted line that is not a capacitor between two nets fails} -body {
    refuses {sizing::hold::read_extracted [hold_file hold-garbled.spice "Cw0 b1 b2 2.6e-15\nCw1 b1 dum two\n"]} \
        "*cannot read the line 'Cw1 b1 dum two'*"
} -result 1

test hold-read-empty {an extraction with no capacitance fails} -body {
    refuses {sizing::hold::read_extracted [hold_file hold-empty.spice "* nothing\n"]} "*holds no capacitance*"
} -result 1

test hold-read-missing {a missing extraction fails} -body {
    refuses {sizing::hold::read_extracted [file join $::scratch hold-none.spice]} "*cannot read*"
} -result 1

test hold-read-sums {two capacitors between one pair of nets add up} -body {
    set caps [sizing::hold::read_extracted [hold_file hold-sums.spice "Cw0 b1 b2 1e-15\nCw1 b2 b1 2e-15\n"]]
    format %.1f [expr {[dict get $caps {b1 b2}] * 1e15}]
} -result 3.0

test hold-extraction-missing {a missing extraction of caparray_mid fails naming the command that writes it} -body {
    set dir [file join $::scratch hold-root]
    file mkdir $dir
    set path [file join $dir build extracted caparray_mid.spice]
    set root $sizing::hold::root
    set sizing::hold::root $dir
    set sizing::hold::extracted {}
    try {
        refuses {sizing::hold::parasitics} "hold: $path is missing (signoff extract signoff/sampler.toml caparray_mid)"
    } finally {
        set sizing::hold::root $root
        set sizing::hold::extracted {}
    }
} -result 1

test hold-side-missing-net {an extraction without the other top plate fails} -body {
    refuses {sizing::hold::side [dict create {b1 b2} 1e-15 {b1 t1} 4e-15 {b2 dum} 1e-15] 1} "*has no net t2*"
} -result 1

# by hand: (50 - 1) / (50 + 1 + 2 x 1 + 2 + 5) = 49 / 60
test hold-gain-hand {C_H 50 fF, C_cross 1, C_bb 1, C_ground 2, S2 5 fF and no routing give 49 / 60} -body {
    with_parasitics [list b1 t1 [pad_fF] b2 t2 [pad_fF] b1 t2 1 b2 t1 1 b1 b2 1 b1 dum 2 b2 dum 2 t1 t2 0 t1 dum 0 t2 dum 0] {
        set route $sizing::hold::route_bottom
        set sizing::hold::route_bottom 0.0
        set g [sizing::hold::gain 50e-15 5e-15]
        set sizing::hold::route_bottom $route
    }
    format %.5f $g
} -result [format %.5f [expr {49.0 / 60.0}]]

test hold-gain-lesser-side {the gain is the lesser side's, whichever side carries more load} -body {
    set out {}
    foreach {g1 g2} {2 4 4 2} {
        with_parasitics [list b1 t1 [pad_fF] b2 t2 [pad_fF] b1 t2 0 b2 t1 0 b1 b2 0 b1 dum $g1 b2 dum $g2 t1 t2 0 t1 dum 0 t2 dum 0] {
            set route $sizing::hold::route_bottom
            set sizing::hold::route_bottom 0.0
            lappend out [format %.5f [sizing::hold::gain 50e-15 0.0]]
            set sizing::hold::route_bottom $route
        }
    }
    set out
} -result [list [format %.5f [expr {50.0 / 54.0}]] [format %.5f [expr {50.0 / 54.0}]]]

test hold-wiring-worse-side {the bottom and top wiring are the worse side's in both orders} -body {
    set out {}
    foreach {g1 g2} {2 4 4 2} {
        with_parasitics [list b1 t1 [pad_fF] b2 t2 [pad_fF] b1 t2 0 b2 t1 0 b1 b2 0 b1 dum $g1 b2 dum $g2 t1 t2 0 t1 dum $g2 t2 dum $g1] {
            lappend out [format %.1f [expr {([sizing::hold::bottom_wiring] - $sizing::hold::route_bottom) * 1e15}]] \
                [format %.1f [expr {([sizing::hold::top_wiring] - $sizing::hold::route_top) * 1e15}]]
        }
    }
    set out
} -result {4.0 4.0 4.0 4.0}

# the holding array as drawn
test hold-extracted-shield {in the extraction of caparray_mid each bottom plate couples less to the other than to the shield on dum} -body {
    set caps [sizing::hold::read_extracted [extracted caparray_mid]]
    set bb [sizing::hold::pair $caps b1 b2]
    list [expr {$bb < [sizing::hold::pair $caps b1 dum]}] [expr {$bb < [sizing::hold::pair $caps b2 dum]}]
} -result {1 1}

# by hand: (50 - 1) / (60 + x) = 0.75 gives x = 5.3333 fF
test hold-budget-hand {C_H 50 fF, C_cross 1, C_bb 1, C_ground 2 and S2 5 fF leave 5.333 fF to a gain of 0.75} -body {
    with_parasitics [list b1 t1 [pad_fF] b2 t2 [pad_fF] b1 t2 1 b2 t1 1 b1 b2 1 b1 dum 2 b2 dum 2 t1 t2 0 t1 dum 0 t2 dum 0] {
        set x [sizing::hold::budget 50e-15 5e-15 0.75]
    }
    format %.4f [expr {$x * 1e15}]
} -result 5.3333

test hold-budget-lesser-side {the budget is the more loaded side's, in both orders} -body {
    set out {}
    foreach {g1 g2} {2 4 4 2} {
        with_parasitics [list b1 t1 [pad_fF] b2 t2 [pad_fF] b1 t2 0 b2 t1 0 b1 b2 0 b1 dum $g1 b2 dum $g2 t1 t2 0 t1 dum 0 t2 dum 0] {
            lappend out [format %.4f [expr {[sizing::hold::budget 50e-15 0.0 0.75] * 1e15}]]
        }
    }
    set out
} -result {12.6667 12.6667}

test hold-budget-edge {the budget in place of the routing allowance gives the bound itself, and 0.01 fF more falls under it} -body {
    with_parasitics [list b1 t1 [pad_fF] b2 t2 [pad_fF] b1 t2 1 b2 t1 1 b1 b2 1 b1 dum 2 b2 dum 2 t1 t2 0 t1 dum 0 t2 dum 0] {
        set route $sizing::hold::route_bottom
        set sizing::hold::route_bottom [sizing::hold::budget 50e-15 5e-15 0.75]
        set at [sizing::hold::gain 50e-15 5e-15]
        set sizing::hold::route_bottom [expr {$sizing::hold::route_bottom + 0.01e-15}]
        set past [sizing::hold::gain 50e-15 5e-15]
        set sizing::hold::route_bottom $route
    }
    list [format %.6f $at] [expr {$past < 0.75}]
} -result {0.750000 1}

test hold-budget-garbled {a bound that is no gain magnitude under 1 is refused} -body {
    list [refuses {sizing::hold::budget 50e-15 5e-15 -0.75} "*no magnitude under 1*"] \
        [refuses {sizing::hold::budget 50e-15 5e-15 1.2} "*no magnitude under 1*"] \
        [refuses {sizing::hold::budget 50e-15 5e-15 most} "*no magnitude under 1*"]
} -result {1 1 1}
