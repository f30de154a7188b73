namespace eval sizing::ron {
    # design inputs, SI units
    variable inputs {
        f_track 1e9
        margin 1.26
        vdd_min 1.08
        vdd_max 1.32
        swing 0.15
        fs 25e6
        cases {{ss -40} {fs -40}}
        gain_cases {{ff -40} {ff 85}}
        ratio 9.0
        gain_least 0.76
        gain_row 0.75
        c_gate_wiring 40e-15
        drive_factor 2.0
        share_s2s3 15e-6
        share_boot 25e-6
        settle_taus 6
        settle_time 5e-9
        reset_delay 2.8e-9
        vcm_least 0.2
        vcm_most 0.4
        vcm_step 0.005
        shares_s2 {0.6 0.65 0.7 0.75 0.8}
        fingers {s1 1 s2 4 s3 1}
        width_least 0.42e-6
    }
    # The held gain is sized at ff, where the kit's low MIM corner gives the least holding capacitor and the
    # wiring does not scale, with the extracted holding array and the routing allowance of hold.tcl.
    # gain_least keeps 0.01 over the held_gain row's 0.75 for what the hand figure leaves out, the charge that
    # the switches inject and the junctions' nonlinearity at full scale. S2's share of the resistance stops at
    # 0.8 because S1's width and its boot capacitor grow as 1 / (1 - share). The bandwidth is sized at each
    # case's own MIM corner, high at ss and nominal at fs. Its margin of 1.26 is the former 1.5 at the nominal
    # MIM carried to the high corner (1.5 x 60.06 / 71.69 fF = 1.257, rounded up): at the nominal MIM fs would
    # need 1.5 with no high corner to cover, and no common mode from 0.2 V up then gives a held gain of 0.76.
    # c_gate_wiring is what the bootstrap's own devices and wiring put on the boosted node besides S1's gate. The
    # extracted bootswitch gives C_P = 50.9 fF at ss -40 C from the slope of vgs against vin, 39.3 fF over S1's
    # gate by the device data, of which 31.3 fF is wiring to fixed nets with the n-well on ct (sizing/boosted.tcl,
    # tests/layout.test). ratio is C_B/C_P of the bootstrap, settled in bootcap.tcl.
    # S3 settles each top plate to vcm on its own, between the reset phase's rise and the read 5 ns into hold.
    # reset_delay is that rise on the extracted sampler at the slowest corner, ss -40 C, 1.08 V: reset crosses
    # vdd / 2 2.41 ns after the clock edge and 90 % of vdd at 2.79 ns.

    proc input {name} {
        variable inputs
        return [dict get $inputs $name]
    }

    # capacitance per um of width at the first sizing case, F
    proc per_um {what vsb width} {
        lassign [lindex [input cases] 0] corner temp
        if {$what eq "cgg"} { return [sizing::model::cgg $corner n15 $temp $width] }
        return [sizing::model::$what $corner n15 $temp $vsb $width]
    }

    proc finger {switch width} { return [expr {$width / [dict get [input fingers] $switch]}] }

    # S1 and S2 widths that put the track pole at f_track times the margin at one case {corner temp}, with the
    # holding capacitor at the case's capacitor corner; returns {w1 w2 rho1 rho2 r1 r2 c_bottom c_hold}
    proc pole_widths {vcm split case} {
        lassign $case corner temp
        set vdd [input vdd_min]
        set vin_max [expr {$vcm + [input swing]}]
        set vgs1 [sizing::bootcap::vgs [input ratio] $vdd $vin_max]
        set c_hold [c_hold [cap_corner $corner]]
        set w3 [expr {[input width_least] * 1e6}]
        set tau [expr {1.0 / (2 * acos(-1) * [input f_track] * [input margin])}]

        # the resistance per um follows the finger width, so the widths are iterated
        set w1 1.0; set w2 4.0
        for {set i 0} {$i < 50} {incr i} {
            set rho1 [sizing::model::ron_w $corner n15 $temp 0 $vgs1 [finger s1 $w1]]
            set rho2 [sizing::model::ron_w $corner n15 $temp $vcm [expr {$vdd - $vcm}] [finger s2 $w2]]
            set cjd_top [per_um cjd 0 [finger s1 $w1]]
            set c_top [expr {[sizing::hold::top_wiring] + $cjd_top * ($w1 + $w3)}]
            set c_bottom [expr {[sizing::hold::bottom_wiring] + [s2_load {*}[lindex [input cases] 0] $vcm $w2]}]
            # open-circuit time constants: C_H sees R1 + R2, the top plate R1, the bottom plate R2
            set r_total [expr {$tau / ($c_hold + $split * $c_top + (1 - $split) * $c_bottom)}]
            set r1 [expr {$split * $r_total}]; set r2 [expr {$r_total - $r1}]
            set w1 [expr {$rho1 / $r1}]; set w2 [expr {$rho2 / $r2}]
        }
        return [list $w1 $w2 $rho1 $rho2 $r1 $r2 $c_bottom $c_hold]
    }

    # one design at common mode vcm and split s = R1 / (R1 + R2); widths in um, capacitances in F
    proc design {vcm split} {
        set cases [input cases]
        set vdd [input vdd_min]
        set vin_max [expr {$vcm + [input swing]}]

        # S3's width does not move the track pole, so the pole is solved first; each of S1 and S2 takes its
        # width from the case that needs it wider
        set w1 0.0; set w2 0.0
        foreach case $cases {
            lassign [pole_widths $vcm $split $case] a b rho_a rho_b r_a r_b bottom hold
            if {$a > $w1} { set w1 $a; set rho1 $rho_a; set r1 $r_a; set corner1 $case }
            if {$b > $w2} { set w2 $b; set rho2 $rho_b; set r2 $r_b; set corner2 $case; set c_bottom $bottom; set c_hold $hold }
        }
        set w3 [expr {[input width_least] * 1e6}]
        set cjd_top [per_um cjd 0 [finger s1 $w1]]
        set cgg [per_um cgg 0 [finger s2 $w2]]
        set c_top [expr {[sizing::hold::top_wiring] + $cjd_top * ($w1 + $w3)}]
        set c_series [expr {$c_hold * $c_bottom / ($c_hold + $c_bottom)}]
        set r3 [expr {([input settle_time] - [input reset_delay]) / [input settle_taus] / ($c_top + $c_series)}]
        lassign [sizing::model::worst_ron_w $cases n15 $vcm [expr {$vdd - $vcm}] [expr {[input width_least] * 1e6}]] rho3
        set w3 [expr {max([input width_least] * 1e6, $rho3 / $r3)}]
        set c_top [expr {[sizing::hold::top_wiring] + $cjd_top * ($w1 + $w3)}]
        lassign [least_gain $vcm $w2] gain gain_case

        # supply current: S2 and its two half-size dummies on each side, S3 once, each through a driver
        set f [input fs]; set vmax [input vdd_max]
        set i_s2s3 [expr {$f * $vmax * [input drive_factor] * $cgg * (2 * 2 * $w2 + $w3)}]
        set c_gate [expr {[per_um cgg 0 [finger s1 $w1]] * $w1 + [input c_gate_wiring]}]
        set c_boot [expr {[input ratio] * $c_gate}]
        set i_boot [expr {2 * $f * ($c_gate * ($vmax + $vin_max) + 0.05 * $c_boot * $vmax)}]

        set why {}
        if {$gain < [input gain_least]} { lappend why "held gain [format %.3f $gain] at $gain_case under [input gain_least]" }
        if {$i_s2s3 > [input share_s2s3]} { lappend why "S2 and S3 drive [format %.1f [expr {$i_s2s3 * 1e6}]] uA over its share" }
        if {$i_boot > [input share_boot]} { lappend why "bootstrap [format %.1f [expr {$i_boot * 1e6}]] uA over its share" }
        return [dict create feasible [expr {![llength $why]}] why [join $why {, }] vcm $vcm split $split \
            rho1 $rho1 rho2 $rho2 rho3 $rho3 corner1 $corner1 corner2 $corner2 \
            r1 $r1 r2 $r2 r3 $r3 w1 $w1 w2 $w2 w3 $w3 c_top $c_top c_bottom $c_bottom gain $gain gain_case $gain_case \
            c_gate $c_gate i_s2s3 $i_s2s3 i_boot $i_boot \
            f3db [expr {1.0 / (2 * acos(-1) * (($r1 + $r2) * $c_hold + $r1 * $c_top + $r2 * $c_bottom))}]]
    }

    # the design at common mode vcm with the greatest share of S2 that is feasible, else the last refused
    proc best_split {vcm} {
        foreach share [input shares_s2] {
            set d [design $vcm [expr {1.0 - $share}]]
            if {[dict get $d feasible]} break
        }
        return $d
    }

    # the highest common mode with a feasible design, and the first refused above it
    proc choose {} {
        set chosen {}
        set refused {}
        set n [expr {round(([input vcm_most] - [input vcm_least]) / [input vcm_step])}]
        for {set i 0} {$i <= $n} {incr i} {
            set vcm [expr {[input vcm_least] + $i * [input vcm_step]}]
            set d [best_split $vcm]
            if {[dict get $d feasible]} { set chosen $d } elseif {[llength $chosen]} { set refused $d; break }
        }
        if {![llength $chosen]} { error "ron: no common mode from [input vcm_least] V up gives a feasible design" }
        return [list $chosen $refused]
    }

    # one holding capacitor at the kit's capacitor corner, with its own wiring from the extracted array, F
    proc c_hold {corner} {
        return [expr {[sizing::hold::capacitor $sampler::params::hold $corner] + [sizing::hold::own_wiring]}]
    }

    # the capacitor corner of each process corner, as the specification's corners take it
    proc cap_corner {corner} {
        return [dict get {ss high ff low tt nominal sf nominal fs nominal} $corner]
    }

    # what S2 puts on the bottom plate at one case, F: with an even finger count it puts half its regions and
    # half its gate edges on b, and its b-side dummy of half the width has both regions on b and its channel
    # on in hold
    proc s2_load {corner temp vcm w2} {
        set f [finger s2 $w2]
        return [expr {$w2 * ([sizing::model::cjd $corner n15 $temp $vcm $f] + [sizing::model::cgg $corner n15 $temp $f] / 2.0 \
            + [sizing::model::cg_off $corner n15 $temp $vcm $f] / 2.0)}]
    }

    # the least held gain over the gain cases, at the holding capacitor's low corner; returns {gain case}
    proc least_gain {vcm w2} {
        set least {}
        foreach case [input gain_cases] {
            lassign $case corner temp
            set g [sizing::hold::gain [sizing::hold::capacitor $sampler::params::hold [cap_corner $corner]] \
                [s2_load $corner $temp $vcm $w2]]
            if {![llength $least] || $g < [lindex $least 0]} { set least [list $g "$corner $temp"] }
        }
        return $least
    }
}

namespace eval sizing::ron {
    # figures of chosen widths (um) at one case {corner temp}, vdd the supply of that case
    # figures of the chosen switches (parameter dicts of the switch primitive) at one case {corner temp}, vdd
    # the supply of that case
    proc evaluate {vcm s1 s2 s3 ratio case vdd} {
        lassign $case corner temp
        foreach k {1 2 3} {
            set w$k [dict get [set s$k] w]
            set f$k [expr {[dict get [set s$k] w] / [dict get [set s$k] nf]}]
        }
        set vin_max [expr {$vcm + [input swing]}]
        set r1 [expr {[sizing::model::ron_w $corner n15 $temp 0 [sizing::bootcap::vgs $ratio $vdd $vin_max] $f1] / $w1}]
        set r2 [expr {[sizing::model::ron_w $corner n15 $temp $vcm [expr {$vdd - $vcm}] $f2] / $w2}]
        set r3 [expr {[sizing::model::ron_w $corner n15 $temp $vcm [expr {$vdd - $vcm}] $f3] / $w3}]
        set c_top [expr {[sizing::hold::top_wiring] + [sizing::model::cjd $corner n15 $temp 0 $f1] * $w1 \
            + [sizing::model::cjd $corner n15 $temp 0 $f3] * $w3}]
        set devices [s2_load $corner $temp $vcm $w2]
        set c_bottom [expr {[sizing::hold::bottom_wiring] + $devices}]
        set c_hold [c_hold [cap_corner $corner]]
        set tau [expr {($r1 + $r2) * $c_hold + $r1 * $c_top + $r2 * $c_bottom}]
        set c_series [expr {$c_hold * $c_bottom / ($c_hold + $c_bottom)}]
        set tau3 [expr {$r3 * ($c_top + $c_series)}]
        return [dict create r1 $r1 r2 $r2 r3 $r3 c_top $c_top c_bottom $c_bottom \
            f3db [expr {1.0 / (2 * acos(-1) * $tau)}] \
            gain [sizing::hold::gain [sizing::hold::capacitor $sampler::params::hold [cap_corner $corner]] $devices] \
            tau3 $tau3 settle_taus [expr {([input settle_time] - [input reset_delay]) / $tau3}]]
    }
}
