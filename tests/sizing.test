source [file join $::root sizing load.tcl]
sizing::model::load [file join $::root tests cases devices.txt]

proc within {x want fraction} {
    expr {abs($x - $want) <= $fraction * abs($want) ? 1 : "got $x, want $want within [expr {$fraction * 100}] %"}
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# kT/C
test sizing-ktc-side {kT/C of 60 fF at 290 K is 258.3 uV a side, within 0.1 %} -body {
    within [expr {[sizing::ktc::vrms 60e-15 290] * 1e6}] 258.3 0.001
} -result 1

test sizing-ktc-differential {2kT/C of 60 fF at 290 K is 365.3 uV, within 0.1 %} -body {
    within [expr {[sizing::ktc::differential 60e-15 290] * 1e6}] 365.3 0.001
} -result 1

test sizing-ktc-budget {the document's budget at 290 K: (32.3 uV)^2 against (100 uV)^2 in 100 ohm, a ratio of 0.104} -body {
    set b [sizing::ktc::budget 60e-15 290]
    list [within [dict get $b impedance_ohm] 100.0 0.001] [within [dict get $b held_uv] 32.3 0.002] \
        [within [dict get $b ratio] 0.104 0.01]
} -result {1 1 1}

# stress bound of the bootstrap
proc ratio_for_bound {bound vdd vin} {
    set r [expr {$bound / ($vdd + $vin)}]
    return [expr {$r / (1.0 - $r)}]
}

test sizing-bootcap-stress-over {a ratio whose bound is 1.951 V is refused} -body {
    refuses {sizing::bootcap::accept [ratio_for_bound 1.951 1.7 0.3] 1.7 0.3} "*over 1.95 V*"
} -result 1

test sizing-bootcap-stress-under {a ratio whose bound is 1.949 V is accepted} -body {
    format %.3f [sizing::bootcap::accept [ratio_for_bound 1.949 1.7 0.3] 1.7 0.3]
} -result 1.949

test sizing-bootcap-ratio-garbled {a ratio that is no positive number is refused} -body {
    list [refuses {sizing::bootcap::accept -2 1.32 0.42} "*not a positive number*"] \
        [refuses {sizing::bootcap::accept ten 1.32 0.42} "*not a positive number*"]
} -result {1 1}

test sizing-bootcap-greatest {the greatest ratio is unbounded when vdd + vin stays under 1.95 V, and meets 1.95 V when not} -body {
    set ratio [sizing::bootcap::greatest_ratio 1.7 0.3]
    list [sizing::bootcap::greatest_ratio 1.32 0.42] [format %.4f [sizing::bootcap::stress_bound $ratio 1.7 0.3]]
} -result {Inf 1.9500}

test sizing-bootcap-vgs-sign {the input lowers the boosted gate-source voltage: r vdd - (1 - r) vin} -body {
    list [format %.4f [sizing::bootcap::vgs 9.0 1.08 0.0]] [format %.4f [sizing::bootcap::vgs 9.0 1.08 0.42]]
} -result {0.9720 0.9300}

# By hand from the device data at ss, -40 C: S1 of one 5 um finger (the row n15w500, vsb 0) is asked for the Ron x
# W that the row gives at 0.2 V of overdrive, 5 um / g_020, so its gate-source voltage must reach vt + 0.2 V. The
# boost gives vgs = r vdd - (1 - r) vin, so r = (vgs + vin) / (vdd + vin), and the ratio is r / (1 - r).
test sizing-bootcap-least-hand {the least ratio at ss, -40 C, 1.08 V and vin 0.35 V equals the hand figure, 7.49,
    within 2 %} -body {
    set fh [open [file join $::root tests cases devices.txt]]; set lines [split [read $fh] \n]; close $fh
    set header [lsearch -inline -glob $lines "# corner device *"]
    set row [lsearch -inline -glob $lines "ss n15w500 -40 0 *"]
    if {$header eq "" || $row eq ""} { error "no header or no row ss n15w500 -40 0 in the device data" }
    set names [lrange $header 1 end]
    set vt [lindex $row [lsearch -exact $names vt_v]]
    set g [lindex $row [lsearch -exact $names g_020_s]]
    set ron_w [expr {5.0 / $g}]
    set vgs [expr {$vt + 0.2}]
    set r [expr {($vgs + 0.35) / (1.08 + 0.35)}]
    set hand [expr {$r / (1.0 - $r)}]
    list [format %.2f $hand] [within [sizing::bootcap::least_ratio 5.0 5.0 [expr {$ron_w / 5.0}] 1.08 0.35 {{ss -40}}] $hand 0.02]
} -result {7.49 1}

# worst case
test sizing-worst-both-orders {the worst case is the slow cold one whichever order the cases come in} -body {
    set a [lrange [sizing::model::worst_ron_w {{ss -40} {tt 27} {ff 85}} n15 0.2 0.88 1.0] 1 2]
    set b [lrange [sizing::model::worst_ron_w {{ff 85} {tt 27} {ss -40}} n15 0.2 0.88 1.0] 1 2]
    list $a $b
} -result {{ss -40} {ss -40}}

test sizing-worst-none {no case to take the worst of fails} -body {
    refuses {sizing::model::worst_ron_w {} n15 0.2 0.88 1.0} "*no corner*"
} -result 1

test sizing-model-vsb-range {a source-body voltage outside the device data fails} -body {
    refuses {sizing::model::vt ss n15 -40 0.65 1.0} "*outside the device data*"
} -result 1

# device data files
test sizing-devices-missing {a missing device-data file fails} -body {
    refuses {sizing::devices::read [file join $::scratch no-such-devices.txt]} "*no file*"
} -result 1

test sizing-devices-empty {a device-data file with no row fails} -body {
    refuses {sizing::devices::read [write_file devices-empty.txt "# nothing\n"]} "*holds no row*"
} -result 1

test sizing-devices-garbled-number {a row with a field that is no number fails} -body {
    set fh [open [file join $::root tests cases devices.txt]]; set text [read $fh]; close $fh
    set text [regsub {(\ntt n15w100 27 0 )\S+} $text {\1 0.7x}]
    refuses {sizing::devices::read [write_file devices-garbled.txt $text]} "*is not a number*"
} -result 1

test sizing-devices-short-row {a row cut short fails} -body {
    set fh [open [file join $::root tests cases devices.txt]]; set text [read $fh]; close $fh
    set text [regsub {(\ntt n15w100 27 0 \S+ \S+) .*?\n} $text "\\1\n"]
    refuses {sizing::devices::read [write_file devices-short.txt $text]} "*fields*"
} -result 1

test sizing-devices-missing-row {a file without one of its rows fails} -body {
    set fh [open [file join $::root tests cases devices.txt]]; set text [read $fh]; close $fh
    set text [regsub {\nss n15w250 -40 0.3 [^\n]*} $text {}]
    refuses {sizing::devices::read [write_file devices-missing-row.txt $text]} "*no row for ss n15w250 -40 0.30*"
} -result 1

# the chosen sizes against the sizing
test sizing-params-widths {each chosen switch is at least as wide as the sizing needs at the chosen common mode} -body {
    extracted caparray_mid
    set d [sizing::ron::best_split $sampler::params::vcm]
    set short {}
    foreach k {1 2 3} {
        set w [dict get [set sampler::params::s$k] w]
        if {$w < [dict get $d w$k] - 1e-9} { lappend short "S$k $w um under [format %.3f [dict get $d w$k]] um" }
    }
    expr {[llength $short] ? $short : 1}
} -result 1

test sizing-params-cases {the chosen sizes meet 1.26 GHz at each case's own MIM corner and 6 time constants of S3 in 5 ns at ss and fs, -40 C, 1.08 V, and the least held gain at ff, 1.32 V} -body {
    extracted caparray_mid
    set c_boot [expr {[prim::caparray::cap_fF $sampler::params::boot] * 1e-15}]
    set s1 $sampler::params::s1
    set c_gate [expr {[sizing::model::cgg ss n15 -40 [dict get $s1 w]] * [dict get $s1 w] + [sizing::ron::input c_gate_wiring]}]
    set ratio [expr {$c_boot / $c_gate}]
    set bad {}
    foreach case [sizing::ron::input cases] {
        set e [sizing::ron::evaluate $sampler::params::vcm $s1 $sampler::params::s2 $sampler::params::s3 $ratio $case 1.08]
        if {[dict get $e f3db] < [sizing::ron::input f_track] * [sizing::ron::input margin]} { lappend bad "$case f3db [dict get $e f3db]" }
        if {[dict get $e settle_taus] < 6} { lappend bad "$case S3 [dict get $e settle_taus] time constants" }
    }
    foreach case [sizing::ron::input gain_cases] {
        set e [sizing::ron::evaluate $sampler::params::vcm $s1 $sampler::params::s2 $sampler::params::s3 $ratio $case 1.32]
        if {[dict get $e gain] < [sizing::ron::input gain_least]} { lappend bad "$case gain [dict get $e gain]" }
    }
    expr {[llength $bad] ? $bad : 1}
} -result 1

test sizing-params-boot-ratio {the chosen boot capacitor gives at least the least ratio that meets S1's resistance} -body {
    extracted caparray_mid
    set s1 $sampler::params::s1
    set vin [expr {$sampler::params::vcm + [sizing::ron::input swing]}]
    set d [sizing::ron::best_split $sampler::params::vcm]
    set least [sizing::bootcap::least_ratio [dict get $s1 w] [dict get $s1 w] [dict get $d r1] 1.08 $vin [sizing::ron::input cases]]
    set c_gate [expr {[sizing::model::cgg ss n15 -40 [dict get $s1 w]] * [dict get $s1 w] + [sizing::ron::input c_gate_wiring]}]
    set ratio [expr {[prim::caparray::cap_fF $sampler::params::boot] * 1e-15 / $c_gate}]
    expr {$ratio >= $least ? 1 : "ratio $ratio under the least $least"}
} -result 1

test sizing-devices-fresh {the committed device data at tt equals a fresh run of tests/cases/devices.sp} -body {
    set rows [sizing::devices::run_corner [file join $::root tests cases devices.sp] tt [file join $::scratch devices]]
    set fh [open [file join $::root tests cases devices.txt]]; set text [read $fh]; close $fh
    set committed {}
    foreach line [split $text \n] { if {[string match "tt *" $line]} { lappend committed $line } }
    set fresh [lmap row $rows { join $row " " }]
    expr {$fresh eq $committed ? 1 : "[llength $fresh] fresh rows against [llength $committed] committed, first difference: [lindex [lmap a $fresh b $committed { if {$a ne $b} { list $a $b } else continue }] 0]"}
} -result 1

# Second simulation of each switch's resistance, on the netlists signoff extracts for switch_mid (S2) and
# dnwtub_mid (S1 in its tub) and on the emitted subcircuit of S3. A band of 25 % leaves out half and twice the
# hand figure, and a resistance read with the wrong sign.
test sizing-second-ron {each switch's resistance by a DC sweep lies within 25 % of the hand figure at ss and fs, -40 C} -body {
    lassign [extracted switch_mid dnwtub_mid caparray_mid] s2net s1net
    set dir [file join $::scratch ronsweep]
    file mkdir $dir
    set s3net [file join $dir s3.spice]
    set fh [open $s3net w]; puts -nonewline $fh [prim::switch::netlist s3 $sampler::params::s3]; close $fh
    set vcm $sampler::params::vcm
    set vin [expr {$vcm + [sizing::ron::input swing]}]
    set s1 $sampler::params::s1
    set c_gate [expr {[sizing::model::cgg ss n15 -40 [dict get $s1 w]] * [dict get $s1 w] + [sizing::ron::input c_gate_wiring]}]
    set ratio [expr {[prim::caparray::cap_fF $sampler::params::boot] * 1e-15 / $c_gate}]
    set bad {}
    foreach case [sizing::ron::input cases] {
        lassign $case corner temp
        set parts [list \
            [list s1 $s1net dnwtub_mid {a g b body body} $vin [expr {$vin + [sizing::bootcap::vgs $ratio 1.08 $vin]}] $vin] \
            [list s2 $s2net switch_mid {a b g 0 body} $vcm 1.08 0] \
            [list s3 $s3net s3 {a b g 0 body} $vcm 1.08 0]]
        set sim [sizing::ronsweep::run $corner $temp $parts $dir]
        set hand [sizing::ron::evaluate $vcm $s1 $sampler::params::s2 $sampler::params::s3 $ratio $case 1.08]
        foreach name {s1 s2 s3} key {r1 r2 r3} {
            set check [within [dict get $sim $name] [dict get $hand $key] 0.25]
            if {$check ne "1"} { lappend bad "$name $case: $check" }
        }
    }
    expr {[llength $bad] ? $bad : 1}
} -result 1

test sizing-second-ron-garbled {a sweep whose netlist ngspice cannot read fails} -body {
    set dir [file join $::scratch ronsweep-garbled]
    file mkdir $dir
    set net [file join $dir bad.spice]
    set fh [open $net w]; puts $fh ".subckt bad a b g gn body\nXM0 a g b body nokit_fet w=1 l=0.15\n.ends bad"; close $fh
    refuses {sizing::ronsweep::run tt 27 [list [list x $net bad {a b g 0 body} 0.2 1.2 0]] $dir} "spice: ngspice on *"
} -result 1

test sizing-doc-current {doc/sizing.rst equals a fresh run of sizing/report.tcl but for the line that names the commit} -body {
    extracted switch_mid dnwtub_mid caparray_mid bootswitch
    set fresh [exec tclsh [file join $::root sizing report.tcl] 2>@1]
    set fh [open [file join $::root doc sizing.rst]]; set committed [read $fh]; close $fh
    set strip {apply {{text} { join [lsearch -all -inline -not [split [string trim $text] \n] "This page is generated by*"] \n }}}
    set a [{*}$strip $fresh]; set b [{*}$strip $committed]
    if {$a eq $b} { return 1 }
    foreach x [split $a \n] y [split $b \n] { if {$x ne $y} { return "first difference: fresh '$x', committed '$y'" } }
} -result 1
