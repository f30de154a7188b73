source [file join [file dirname [file normalize [info script]]] load.tcl]

namespace eval sizing::report {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    proc fmt {format value} {
        if {$value == Inf} { return "none" }
        return [format $format $value]
    }

    proc table {header rows} {
        set out ".. list-table::\n   :header-rows: 1\n\n"
        foreach row [linsert $rows 0 $header] {
            set first 1
            foreach cell $row {
                append out [expr {$first ? "   * - " : "     - "}] $cell \n
                set first 0
            }
        }
        return "$out\n"
    }

    proc commit {} {
        variable root
        if {[catch {exec git -C $root rev-parse --short HEAD} head]} { return "no commit" }
        if {[catch {exec git -C $root status --porcelain -- prims sizing sampler tests/cases} dirty] || $dirty ne ""} {
            return "$head with uncommitted changes"
        }
        return $head
    }

    # the chosen design and every figure of it, second simulations included
    proc figures {dir} {
        variable root
        set cases [sizing::ron::input cases]
        file mkdir $dir
        sizing::model::load [file join $root tests cases devices.txt]
        lassign [sizing::ron::choose] design refused
        set vcm $sampler::params::vcm
        set needed [sizing::ron::best_split $vcm]
        set s1 $sampler::params::s1; set s2 $sampler::params::s2; set s3 $sampler::params::s3
        set w1 [dict get $s1 w]
        set finger1 [expr {$w1 / [dict get $s1 nf]}]
        set c_boot [expr {[prim::caparray::cap_fF $sampler::params::boot] * 1e-15}]
        set c_gate [expr {[sizing::model::cgg ss n15 -40 $finger1] * $w1 + [sizing::ron::input c_gate_wiring]}]
        set ratio [expr {$c_boot / $c_gate}]
        set vin_max [expr {$vcm + [sizing::ron::input swing]}]
        set least [sizing::bootcap::least_ratio $w1 $finger1 [dict get $needed r1] 1.08 $vin_max $cases]
        set greatest [sizing::bootcap::greatest_ratio 1.32 $vin_max]
        set bound [sizing::bootcap::accept $ratio 1.32 $vin_max]
        # output wiring budget at the gain cases
        set budget {}
        foreach case [sizing::ron::input gain_cases] {
            lassign $case corner temp
            dict set budget $case [sizing::hold::budget \
                [sizing::hold::capacitor $sampler::params::hold [sizing::ron::cap_corner $corner]] \
                [sizing::ron::s2_load $corner $temp $vcm [dict get $s2 w]] [sizing::ron::input gain_row]]
        }

        # the former rule at fs, the nominal MIM with a margin of 1.5
        set inputs $sizing::ron::inputs
        dict set sizing::ron::inputs margin 1.5
        dict set sizing::ron::inputs cases {{fs -40}}
        set strict [sizing::ron::best_split $vcm]
        dict set strict any [expr {![catch {sizing::ron::choose}]}]
        set sizing::ron::inputs $inputs
        set chosen {}
        foreach {case vdd} {{ss -40} 1.08 {fs -40} 1.08 {tt 27} 1.2 {ff -40} 1.32 {ff 85} 1.32} {
            dict set chosen $case [sizing::ron::evaluate $vcm $s1 $s2 $s3 $ratio $case $vdd]
        }

        # second simulations
        set s3net [file join $dir s3.spice]
        set fh [open $s3net w]; puts -nonewline $fh [prim::switch::netlist s3 $sampler::params::s3]; close $fh
        set sweeps {}
        foreach case $cases {
            lassign $case corner temp
            set vg1 [expr {$vin_max + [sizing::bootcap::vgs $ratio 1.08 $vin_max]}]
            set parts [list \
                [list s1 [file join $root build extracted dnwtub_mid.spice] dnwtub_mid {a g b body body} $vin_max $vg1 $vin_max] \
                [list s2 [file join $root build extracted switch_mid.spice] switch_mid {a b g 0 body} $vcm 1.08 0] \
                [list s3 $s3net s3 {a b g 0 body} $vcm 1.08 0]]
            dict set sweeps $case [sizing::ronsweep::run $corner $temp $parts $dir]
        }
        set loop {}
        foreach {case vdd} {{ss -40} 1.08 {tt 27} 1.2 {ff 85} 1.32} {
            lassign $case corner temp
            dict set loop $case [sizing::bootloop::run $corner $temp $vdd $vin_max $dir]
        }
        set drawn {}
        foreach {case vdd} {{ss -40} 1.08 {tt 27} 1.2} {
            lassign $case corner temp
            foreach {key netlist} [list schematic [file join $root build spice bootswitch.spice] \
                                       extracted [file join $root build extracted bootswitch.spice]] {
                dict set drawn $case $key [sizing::bootloop::netlist_run $corner $temp $vdd $vin_max $netlist $dir]
            }
        }
        return [dict create drawn $drawn design $design needed $needed refused $refused strict $strict budget $budget chosen $chosen sweeps $sweeps loop $loop \
            vcm $vcm c_boot $c_boot c_gate $c_gate ratio $ratio least $least \
            greatest $greatest bound $bound vin_max $vin_max]
    }

    proc rst {f} {
        set cases [sizing::ron::input cases]
        dict with f {}
        set out "Hand sizing\n===========\n\n"
        append out "This page is generated by ``make sizing`` (``tclsh sizing/report.tcl``) at commit [commit], from the\n"
        append out "device data in tests/cases/devices.txt and the sizes in sampler/params.tcl. It is not edited by hand.\n\n"

        append out "Common mode\n-----------\n\n"
        append out "Every switch is sized at its own gate-source and source-body voltage at ss and fs, 1.08 V, -40 C,\n"
        append out "for a track bandwidth of [fmt %.2f [expr {[sizing::ron::input f_track] * [sizing::ron::input margin] / 1e9}]] GHz "
        append out "(1 GHz with a margin of [sizing::ron::input margin]) into the holding capacitor at each case's own MIM corner\n"
        append out "(high at ss, nominal at fs) and the plate parasitics. At the nominal MIM a margin of 1.5 covered the high corner,\n"
        append out "and 1.26 is that margin carried to the high corner. Sized at the nominal MIM with 1.5, fs -40 C would need\n"
        append out "S2 at [fmt %.2f [dict get $strict w2]] um, and the held gain at ff would fall to [fmt %.3f [dict get $strict gain]] "
        append out "([dict get $strict gain_case] C) at $vcm V"
        append out [expr {[dict get $strict any] ? ".\n" : ", and no common mode from [sizing::ron::input vcm_least] V up meets [sizing::ron::input gain_least].\n"}]
        append out "The held gain is sized at ff, -40 C and 85 C, at the holding capacitor's low corner (the next section).\n"
        append out "At each common mode, in steps of [sizing::ron::input vcm_step] V from [sizing::ron::input vcm_least] V "
        append out "(below which a held bottom plate would fall under vss), S2 takes the greatest share of the resistance, "
        append out "from [lindex [sizing::ron::input shares_s2] 0] up to [lindex [sizing::ron::input shares_s2] end], "
        append out "that gives a held gain of at least [sizing::ron::input gain_least] with the gate drive within "
        append out "[fmt %.0f [expr {[sizing::ron::input share_s2s3] * 1e6}]] uA. The common mode is the highest at which a share does.\n\n"
        append out [table {quantity value} [list \
            [list "highest feasible common mode" "[fmt %.3f [dict get $design vcm]] V"] \
            [list "common mode in sampler/params.tcl" "$vcm V"] \
            [list "S2's share of the resistance at $vcm V" [fmt %.2f [expr {1.0 - [dict get $needed split]}]]] \
            [list "least held gain at $vcm V" "[fmt %.3f [dict get $needed gain]] ([dict get $needed gain_case] C)"] \
            [list "refused next" [expr {[llength $refused] ? "[fmt %.3f [dict get $refused vcm]] V, [dict get $refused why]" : "none up to [sizing::ron::input vcm_most] V"}]] \
            [list "S2 and S3 gate drive at $vcm V" "[fmt %.2f [expr {[dict get $needed i_s2s3] * 1e6}]] uA"] \
            [list "bootstrap charge at $vcm V" "[fmt %.2f [expr {[dict get $needed i_boot] * 1e6}]] uA"]]]

        append out "Held gain\n---------\n\n"
        append out "The held gain is (C_H + C_own - C_cross) / (C_H + C_own + C_cross + 2 C_bb + C_ground + C_route + C_S2) for\n"
        append out "each side, the lesser of the two. C_H is one holding capacitor by the kit's MIM model at the capacitor corner,\n"
        append out "read from the library section of that corner under PDK_ROOT. The wiring is read from ``signoff extract`` of\n"
        append out "caparray_mid, the holding array: C_own between the plates of one capacitor, less the metal4 pad that Magic counts\n"
        append out "through the capm and that the model already holds, C_cross from a bottom plate to the other top plate, C_bb\n"
        append out "between the bottom plates (seen twice by a differential signal), and C_ground to dum and the substrate, which\n"
        append out "the sampler ties to vss. C_route is the routing allowance of sizing/hold.tcl, and C_S2 is S2's load at the case.\n\n"
        set rows {}
        foreach corner {low nominal high} {
            set m [sizing::hold::mim $corner]
            lappend rows [list "C_H, MIM $corner" "[fmt %.2f [expr {[sizing::hold::capacitor $sampler::params::hold $corner] * 1e15}]] fF" \
                "ca [fmt %.3f [expr {[dict get $m sw_cap_mim_ca] * 1e15}]] fF/um2, dw [fmt %.3f [dict get $m sw_cap_mim_dw]] um"]
        }
        set a [sizing::hold::parasitics]
        foreach {label key} {"C_own as extracted" own "C_cross" cross "C_bb" bottoms "C_ground" ground "top plate load" top} {
            lappend rows [list "$label, side 1 and 2" "[fmt %.2f [expr {[dict get $a 1 $key] * 1e15}]] and [fmt %.2f [expr {[dict get $a 2 $key] * 1e15}]] fF" "extracted"]
        }
        lappend rows [list "metal4 pad counted through the capm" "[fmt %.2f [expr {[sizing::hold::pad_count $sampler::params::hold] * 1e15}]] fF" "Magic's tech file"]
        lappend rows [list "C_route on each output" "[fmt %.1f [expr {$sizing::hold::route_bottom * 1e15}]] fF" "allowance"]
        lappend rows [list "routing on each top plate" "[fmt %.1f [expr {$sizing::hold::route_top * 1e15}]] fF" "the extracted sampler"]
        append out [table {quantity value source} $rows]

        append out "The output wiring budget is the greatest capacitance from each output to ground that the layout may add\n"
        append out "to the holding array's extracted wiring and S2 (in place of C_route) before the held gain falls to the\n"
        append out "held_gain row's [sizing::ron::input gain_row], at the chosen sizes. S2's own metal2 lines are part of what the\n"
        append out "extracted layout adds.\n\n"
        set rows {}
        dict for {case value} $budget {
            lappend rows [list "[lindex $case 0] [lindex $case 1] C 1.32 V, MIM low" "[fmt %.2f [expr {$value * 1e15}]] fF" \
                "[fmt %.1f [expr {$sizing::hold::route_bottom * 1e15}]] fF"]
        }
        append out [table {case "greatest extra wiring per output" "routing allowance"} $rows]

        append out "Switches\n--------\n\n"
        append out "The needed figures are at the common mode of sampler/params.tcl. Ron x W is the worst of the two cases, with the\n"
        append out "device data's threshold at the source-body voltage and finger width and k' at the overdrive, S1 at the ratio\n"
        append out "[sizing::ron::input ratio] that ron.tcl assumes.\n"
        append out "S3 is sized at the top plates' final voltage, vcm, where its last time constants run.\n\n"
        set rows {}
        foreach {name vgs vsb rho need w} [list \
                S1 "[fmt %.3f [sizing::bootcap::vgs [sizing::ron::input ratio] 1.08 $vin_max]] (boosted)" 0 [dict get $needed rho1] [dict get $needed r1] [dict get $needed w1] \
                S2 [fmt %.3f [expr {1.08 - $vcm}]] $vcm [dict get $needed rho2] [dict get $needed r2] [dict get $needed w2] \
                S3 [fmt %.3f [expr {1.08 - $vcm}]] $vcm [dict get $needed rho3] [dict get $needed r3] [dict get $needed w3]] {
            set key [string tolower $name]
            set p [set sampler::params::$key]
            lappend rows [list $name $vgs $vsb [fmt %.0f $rho] [fmt %.0f $need] [fmt %.2f $w] \
                "[dict get $p w] / [dict get $p l], nf [dict get $p nf]"]
        }
        append out [table {switch "vgs (V)" "vsb (V)" "Ron x W (ohm um)" "Ron needed (ohm)" "W needed (um)" "W / L chosen (um)"} $rows]

        append out "Second simulation of each switch: a DC sweep of 10 mV either way about its bias, on the netlist that\n"
        append out "``signoff extract`` writes for dnwtub_mid (S1 in its tub) and switch_mid (S2), and on the emitted\n"
        append out "subcircuit of S3, against the hand figure Ron x W / W at the same case.\n\n"
        set rows {}
        foreach case $cases {
            lassign $case corner temp
            set c [dict get $chosen $case]
            foreach name {s1 s2 s3} key {r1 r2 r3} {
                set hand [dict get $c $key]
                set sim [dict get $sweeps $case $name]
                lappend rows [list "[string toupper $name]" "$corner $temp C" [fmt %.1f $hand] [fmt %.1f $sim] [fmt %+.1f [expr {100.0 * ($sim - $hand) / $hand}]]]
            }
        }
        append out [table {switch case "hand (ohm)" "simulated (ohm)" "difference (%)"} $rows]

        append out "Chosen sizes at five cases\n--------------------------\n\n"
        append out "The bandwidth and the held gain are at the case's own capacitor corner (high at ss, low at ff, nominal elsewhere).\n\n"
        set rows {}
        foreach {case vdd} {{ss -40} 1.08 {fs -40} 1.08 {tt 27} 1.2 {ff -40} 1.32 {ff 85} 1.32} {
            set c [dict get $chosen $case]
            lappend rows [list "[lindex $case 0] [lindex $case 1] C $vdd V" [fmt %.2f [expr {[dict get $c f3db] / 1e9}]] \
                [fmt %.1f [expr {[dict get $c c_top] * 1e15}]] [fmt %.1f [expr {[dict get $c c_bottom] * 1e15}]] \
                [fmt %.3f [dict get $c gain]] [fmt %.0f [expr {[dict get $c tau3] * 1e12}]] [fmt %.1f [dict get $c settle_taus]]]
        }
        append out [table {case "f_3dB (GHz)" "C_top (fF)" "C_bottom (fF)" "held gain" "S3 tau (ps)" "time constants from reset to the read"} $rows]

        append out "Boot capacitor\n--------------\n\n"
        append out "S1's gate-source voltage in track is r vdd - (1 - r) vin with r = C_B / (C_B + C_P), C_P taken to ground.\n"
        append out "The greatest terminal pair of the bootstrap is the boosted node against ground, r (vdd + vin).\n"
        append out "The ratio is the least that meets S1's resistance at 1.08 V, rounded up to whole MIM units for area and supply current.\n\n"
        append out [table {quantity value} [list \
            [list "C_P (S1 gate, loop devices and extracted wiring)" "[fmt %.2f [expr {$c_gate * 1e15}]] fF"] \
            [list "least ratio C_B / C_P meeting Ron at 1.08 V" [fmt %.2f $least]] \
            [list "greatest ratio keeping 1.95 V at 1.32 V and full scale" [fmt %.2f $greatest]] \
            [list "C_B chosen (kit model)" "[fmt %.2f [expr {$c_boot * 1e15}]] fF, [dict get $sampler::params::boot units] units of [dict get $sampler::params::boot w] um"] \
            [list "ratio chosen" [fmt %.2f $ratio]] \
            [list "S1 vgs at 1.08 V and full scale" "[fmt %.3f [sizing::bootcap::vgs $ratio 1.08 $vin_max]] V"] \
            [list "stress bound at 1.32 V and full scale" "[fmt %.3f $bound] V"]]]
        set rows {}
        foreach {case vdd} {{ss -40} 1.08 {tt 27} 1.2 {ff 85} 1.32} {
            set sim [dict get $loop $case]
            set hand [sizing::bootcap::vgs $ratio $vdd $vin_max]
            lappend rows [list "[lindex $case 0] [lindex $case 1] C $vdd V" [fmt %.3f $hand] [fmt %.3f [dict get $sim vgs_v]] \
                [fmt %+.1f [expr {100.0 * ([dict get $sim vgs_v] - $hand) / $hand}]] \
                [fmt %.3f [sizing::bootcap::stress_bound $ratio $vdd $vin_max]] [fmt %.3f [dict get $sim vstress_v]]]
        }
        append out "Second simulation: a transient of one bootstrap loop built from the primitives' subcircuits\n"
        append out "(sizing/bootloop.tcl), input at full scale.\n\n"
        append out [table {case "hand vgs (V)" "simulated vgs (V)" "difference (%)" "hand stress bound (V)" "simulated stress (V)"} $rows]
        append out "The loop boosts more than the formula, because its precharge pfet, whose gate is still low at the start\n"
        append out "of track, adds charge from vdd to the boosted node. The formula is conservative for S1's resistance but\n"
        append out "not a bound on stress, so the stress of the drawn bootstrap is taken from its benches. The tests\n"
        append out "bootloop-vgs-ss, bootloop-vgs-tt and bootloop-vgs-ss-wrong-sign fail on this and are listed misses.\n\n"

        set rows {}
        foreach {case vdd} {{ss -40} 1.08 {tt 27} 1.2} {
            set hand [sizing::bootcap::vgs $ratio $vdd $vin_max]
            set row [list "[lindex $case 0] [lindex $case 1] C $vdd V" [fmt %.3f $hand]]
            foreach key {schematic extracted} {
                set sim [dict get $drawn $case $key]
                lappend row [fmt %.3f [dict get $sim vgs_v]] [fmt %.1f [expr {[dict get $sim c_slope_f] * 1e15}]]
            }
            lappend rows $row
        }
        append out "The same bench round the whole bootswitch, from its schematic (build/spice/bootswitch.spice) and from\n"
        append out "``signoff extract`` of its layout (build/extracted/bootswitch.spice). C_P is read from the slope of vgs\n"
        append out "against vin between full scale and 0.3 V below, which the formula gives as -(1 - r). The sizing's C_P\n"
        append out "holds the extracted wiring, so the extracted loop is the one that it describes.\n\n"
        append out [table {case "hand vgs (V)" "schematic vgs (V)" "schematic C_P (fF)" "extracted vgs (V)" "extracted C_P (fF)"} $rows]

        append out "kT/C\n----\n\n"
        set b [sizing::ktc::budget 60e-15 290]
        append out [table {quantity value} [list \
            [list "kT/C of 60 fF at 290 K, a side" "[fmt %.1f [expr {[sizing::ktc::vrms 60e-15 290] * 1e6}]] uV"] \
            [list "2kT/C, differential" "[fmt %.1f [expr {[sizing::ktc::differential 60e-15 290] * 1e6}]] uV"] \
            [list "kT at 290 K" "[fmt %.2f [dict get $b floor_dbm_hz]] dBm/Hz"] \
            [list "source and LNA noise over 1 MHz, 40 dB gain, 4 dB NF" "[fmt %.2f [dict get $b source_dbm]] dBm (the document: -70 dBm)"] \
            [list "reference impedance that makes -70 dBm read as (100 uV)^2" "[fmt %.0f [dict get $b impedance_ohm]] ohm"] \
            [list "source and LNA noise as a voltage" "[fmt %.1f [dict get $b source_uv]] uV"] \
            [list "holding-capacitor noise, 2kT/C / 128" "[fmt %.1f [dict get $b held_uv]] uV"] \
            [list "power ratio" "[fmt %.4f [dict get $b ratio]] (the document states [dict get $b stated_ratio])"]]]
        append out "The budget is the one of the sample-and-hold section of \"Analysis and Design on Low-Power Short-Range\n"
        append out "Radios for Wireless Body Area Networks\" (section 3.3.3). It is compared only, and nothing passes or fails on it.\n"
        return $out
    }
}

if {[info exists argv0] && [file tail $argv0] eq "report.tcl"} {
    if {[catch {
        puts -nonewline [sizing::report::rst [sizing::report::figures [file join $sizing::report::root build sizing]]]
    } err]} { puts stderr "report.tcl: $err\n$::errorInfo"; exit 1 }
}
