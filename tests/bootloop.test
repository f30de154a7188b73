source [file join $::root sizing load.tcl]
sizing::model::load [file join $::root tests cases devices.txt]

set ::bootloop_dir [file join $::scratch bootloop]
set ::bootloop_vin [expr {$::sampler::params::vcm + 0.15}]

# 0.025 V is at most a third of the distance from the hand figure to either wrong one (C_B halved, vin with the
# wrong sign), so no simulated figure lies within it of both; bootloop-tolerance-separates holds that.
set ::bootloop_tolerance_v 0.025

proc bootloop_figures {corner temp vdd} {
    set key [list $corner $temp $vdd]
    if {![info exists ::bootloop_cache($key)]} {
        set ::bootloop_cache($key) [sizing::bootloop::run $corner $temp $vdd $::bootloop_vin $::bootloop_dir]
    }
    return $::bootloop_cache($key)
}

# C_B by the kit model over C_P as the sizing estimates it
proc bootloop_ratio {corner temp} {
    set c_boot [expr {[prim::caparray::cap_fF $::sampler::params::boot] * 1e-15}]
    set w1 [dict get $::sampler::params::s1 w]
    set finger [expr {$w1 / [dict get $::sampler::params::s1 nf]}]
    set c_gate [expr {[sizing::model::cgg $corner n15 $temp $finger] * $w1 + [sizing::ron::input c_gate_wiring]}]
    return [expr {$c_boot / $c_gate}]
}

# hand vgs; SCALE multiplies the ratio, SIGN of +1 adds the (1 - r) vin term
proc bootloop_hand {corner temp vdd {scale 1.0} {sign -1}} {
    set r [sizing::bootcap::ratio_to_r [expr {$scale * [bootloop_ratio $corner $temp]}]]
    return [expr {$r * $vdd + $sign * (1.0 - $r) * $::bootloop_vin}]
}

proc bootloop_within {value want} {
    if {abs($value - $want) <= $::bootloop_tolerance_v} { return 1 }
    return "[format %.4f $value] V is [format %.4f [expr {$value - $want}]] V from [format %.4f $want] V"
}

proc bootloop_outside {value wrong} {
    if {abs($value - $wrong) > $::bootloop_tolerance_v} { return 1 }
    return "[format %.4f $value] V lies within the tolerance of the wrong figure [format %.4f $wrong] V"
}

test bootloop-tolerance-separates {the tolerance is at most a third of the distance from the hand figure to the
    nearer wrong one at ss -40 C 1.08 V} -body {
    set hand [bootloop_hand ss -40 1.08]
    set nearer [expr {min(abs([bootloop_hand ss -40 1.08 0.5] - $hand), abs([bootloop_hand ss -40 1.08 1.0 1] - $hand))}]
    expr {$::bootloop_tolerance_v <= $nearer / 3.0 ? 1 : "the nearer wrong figure is [format %.4f $nearer] V away"}
} -result 1

# The hand C_P holds the drawn wiring, so the hand figure is compared with the loop of the extracted bootswitch.
proc bootloop_drawn {corner temp vdd} {
    set key [list $corner $temp $vdd]
    if {![info exists ::bootloop_drawn($key)]} {
        set ::bootloop_drawn($key) [sizing::bootloop::netlist_run $corner $temp $vdd $::bootloop_vin \
            [lindex [extracted bootswitch] 0] $::bootloop_dir]
    }
    return $::bootloop_drawn($key)
}

test bootloop-vgs-ss {vgs of the extracted loop at ss -40 C 1.08 V against the hand figure with the sizing's C_P} -body {
    bootloop_within [dict get [bootloop_drawn ss -40 1.08] vgs_v] [bootloop_hand ss -40 1.08]
} -result 1

test bootloop-vgs-ss-half-ratio {the hand figure with C_B halved lies outside the tolerance of the extracted loop} -body {
    bootloop_outside [dict get [bootloop_drawn ss -40 1.08] vgs_v] [bootloop_hand ss -40 1.08 0.5]
} -result 1

test bootloop-vgs-ss-wrong-sign {the hand figure with +(1 - r) vin lies outside the tolerance of the extracted loop} -body {
    bootloop_outside [dict get [bootloop_drawn ss -40 1.08] vgs_v] [bootloop_hand ss -40 1.08 1.0 1]
} -result 1

test bootloop-vgs-tt {vgs of the extracted loop at tt 27 C 1.2 V against the hand figure with the sizing's C_P} -body {
    bootloop_within [dict get [bootloop_drawn tt 27 1.2] vgs_v] [bootloop_hand tt 27 1.2]
} -result 1

test bootloop-settled-ss {C_B holds vdd at the end of hold, and gate and C_B move under 1 mV in the last 14 ns} -body {
    set f [bootloop_figures ss -40 1.08]
    list [expr {abs([dict get $f boot_v] - 1.08) < 1e-3}] [expr {[dict get $f hold_drift_v] < 1e-3}] \
        [expr {[dict get $f track_drift_v] < 1e-3}]
} -result {1 1 1}

test bootloop-stress-ss {no terminal pair over 1.95 V at ss -40 C 1.08 V} -body {
    expr {[sizing::bootloop::stress_check [bootloop_figures ss -40 1.08]] <= 1.95}
} -result 1

test bootloop-stress-ff {no terminal pair over 1.95 V at ff 85 C 1.32 V} -body {
    expr {[sizing::bootloop::stress_check [bootloop_figures ff 85 1.32]] <= 1.95}
} -result 1

test bootloop-stress-check-at-limit {1.95 V passes the stress check} -body {
    sizing::bootloop::stress_check {vstress_v 1.95}
} -result 1.95

test bootloop-stress-check-past-limit {1.9501 V fails the stress check} -body {
    refuses {sizing::bootloop::stress_check {vstress_v 1.9501}} "*over 1.95 V*"
} -result 1

test bootloop-stress-check-missing {a missing or garbled stress figure fails} -body {
    list [refuses {sizing::bootloop::stress_check {vgs_v 0.9}} "*no vstress_v*"] \
        [refuses {sizing::bootloop::stress_check {vstress_v 1.2.3}} "*not a number*"]
} -result {1 1}

# kit-free decks for the parsing and the greatest pair
proc bootloop_plain {body} {
    return "* plain deck\nva a 0 1.2\nvb b 0 0.5\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.control\nrun\n$body.endc\n.end\n"
}

test bootloop-stress-greatest-both-orders {the greatest pair wins whichever order the pairs come in} -body {
    set first [stress::measures {{a b r1 1-2} {b 0 r2 1-2}}]
    set second [stress::measures {{b 0 r2 1-2} {a b r1 1-2}}]
    list [dict get [sizing::spice::simulate [bootloop_plain $first] $::bootloop_dir plain_first vstress_v] vstress_v] \
        [dict get [sizing::spice::simulate [bootloop_plain $second] $::bootloop_dir plain_second vstress_v] vstress_v]
} -result {0.7 0.7}

test bootloop-run-nokit {a deck asking for the library section nokit makes run fail} -body {
    refuses {sizing::bootloop::run nokit -40 1.08 $::bootloop_vin $::bootloop_dir} "spice: ngspice on *"
} -result 1

test bootloop-simulate-missing-figure {a deck that prints no vgs_v fails} -body {
    refuses {sizing::spice::simulate [bootloop_plain "echo \"boot_v = 1\"\n"] $::bootloop_dir plain_missing \
        {vgs_v}} "*printed no vgs_v*"
} -result 1

test bootloop-simulate-garbled-figure {a deck that prints vgs_v as no number fails} -body {
    refuses {sizing::spice::simulate [bootloop_plain "echo \"vgs_v = high\"\n"] $::bootloop_dir plain_garbled \
        {vgs_v}} "*vgs_v = 'high'*not a number*"
} -result 1

test bootloop-c-implied-inverts-hand {c_implied returns the C_P the hand formula was given} -body {
    set vgs [sizing::bootcap::vgs [expr {90.0 / 9.5}] 1.08 0.385]
    format %.6f [sizing::bootloop::c_implied 90.0 1.08 0.385 $vgs]
} -result 9.500000

proc bootloop_gate {} {
    if {![info exists ::bootloop_gate]} {
        set ::bootloop_gate [sizing::bootloop::c_gate_sim ss -40 1.08 $::bootloop_vin $::bootloop_dir \
            [bootloop_figures ss -40 1.08]]
    }
    return $::bootloop_gate
}

proc bootloop_hand_slope {{scale 1.0}} {
    return [expr {-(1.0 - [sizing::bootcap::ratio_to_r [expr {$scale * [bootloop_ratio ss -40]}]])}]
}

# 0.025 V/V is at most a third of the distance from the hand slope -(1 - r) to the slope with C_B halved, the
# nearer of the two wrong ones (the other being +(1 - r)); bootloop-slope-tolerance-separates holds that.
set ::bootloop_slope_tolerance 0.025

test bootloop-slope-tolerance-separates {the slope tolerance is at most a third of the distance from the hand
    slope to the nearer wrong one} -body {
    set hand [bootloop_hand_slope]
    set nearer [expr {min(abs([bootloop_hand_slope 0.5] - $hand), 2 * abs($hand))}]
    expr {$::bootloop_slope_tolerance <= $nearer / 3.0 ? 1 : "the nearer wrong slope is [format %.4f $nearer] away"}
} -result 1

# The hand formula's C_P holds the drawn wiring (c_gate_wiring), so its slope is compared with the loop of the
# extracted bootswitch; the loop built from the primitives has no wiring.
test bootloop-vin-slope-ss {vgs against vin in the extracted loop at ss -40 C 1.08 V moves as -(1 - r) of the hand
    formula} -body {
    set loop [sizing::bootloop::netlist_run ss -40 1.08 $::bootloop_vin [lindex [extracted bootswitch] 0] \
        $::bootloop_dir]
    set slope [dict get $loop slope]
    expr {abs($slope - [bootloop_hand_slope]) <= $::bootloop_slope_tolerance ? 1 \
        : "slope [format %.4f $slope] against [format %.4f [bootloop_hand_slope]]"}
} -result 1

test bootloop-cgate-parts {the small-signal gate-node capacitance is the sum of its devices' parts} -body {
    set c [bootloop_gate]
    set sum 0.0
    foreach key [dict keys $c c_*_f] {
        if {$key ni {c_gate_f c_slope_f}} { set sum [expr {$sum + [dict get $c $key]}] }
    }
    expr {abs($sum - [dict get $c c_gate_f]) < 1e-18}
} -result 1

test bootloop-cgate-s1-against-data {S1's small-signal gate capacitance in the loop at the track bias against
    cgg x W1 of the device data, within 10 %} -body {
    set w1 [dict get $::sampler::params::s1 w]
    set data [expr {[sizing::model::cgg ss n15 -40 [expr {$w1 / [dict get $::sampler::params::s1 nf]}]] * $w1}]
    set sim [dict get [bootloop_gate] c_s1_f]
    expr {abs($sim - $data) <= 0.1 * $data ? 1 : "$sim F in the loop against $data F from the data"}
} -result 1
