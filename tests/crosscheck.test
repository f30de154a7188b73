source [file join $::root tests bench.tcl]
source [file join $::root benches stress.tcl]

set ::xcheck_dir [file join $::scratch crosscheck]
file mkdir $::xcheck_dir

# the one point of both cross-checks
set ::xcheck_process tt
set ::xcheck_temp 27
set ::xcheck_vdd 1.2
set ::xcheck_fs_hz 25e6

proc xcheck_write {name text} {
    set path [file join $::xcheck_dir $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

proc xcheck_ratio_within {ratio low high} {
    if {![string is double -strict $ratio]} { return "ratio '$ratio' is not a number" }
    if {$ratio >= $low && $ratio <= $high} { return 1 }
    return "ratio [format %.4f $ratio] lies outside $low to $high"
}

# f_3dB reader

# Frequency at which the magnitude first lies 3 dB under its value at the lowest frequency, interpolated in log
# frequency and dB between the two points around the crossing. POINTS is a list of {frequency_hz magnitude}.
proc xcheck_f3db {points} {
    if {[llength $points] < 2} { error "f3db: [llength $points] points, at least two are needed" }
    set last 0.0
    foreach point $points {
        if {[llength $point] != 2} { error "f3db: '$point' is not a frequency and a magnitude" }
        lassign $point f m
        if {![string is double -strict $f] || ![string is double -strict $m]} { error "f3db: '$point' is not two numbers" }
        if {$f <= $last} { error "f3db: frequency $f Hz does not rise" }
        if {$m <= 0} { error "f3db: magnitude $m at $f Hz is not positive" }
        set last $f
    }
    set target [expr {20.0 * log10([lindex $points 0 1]) - 10.0 * log10(2.0)}]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 m0
        lassign [lindex $points $i] f1 m1
        set db0 [expr {20.0 * log10($m0)}]
        set db1 [expr {20.0 * log10($m1)}]
        if {$db1 > $target} continue
        set x [expr {($db0 - $target) / ($db0 - $db1)}]
        return [expr {$f0 * pow($f1 / $f0, $x)}]
    }
    error "f3db: the magnitude never falls 3 dB under its value at [lindex $points 0 0] Hz, up to $last Hz"
}

# points written by ngspice's wrdata of one real vector against frequency
proc xcheck_read_points {path} {
    if {![file exists $path]} { error "f3db: no file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set points {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} { error "f3db: cannot read '$line' in $path" }
        lappend points $line
    }
    return $points
}

proc xcheck_rc_deck {} {
    set c_f [expr {1.0 / (2.0 * acos(-1.0) * 1e3 * 1e9)}]
    set out "* one pole at 1 GHz\nvin in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 $c_f\n"
    append out ".control\nac dec 50 1meg 100g\nlet mag = abs(v(out))\nset wr_singlescale\nwrdata rc.txt mag\n.endc\n.end\n"
    return $out
}

test crosscheck-f3db-one-pole {the reader gives 1 GHz within 2 % on the ac magnitude of a 1 GHz RC} -body {
    sizing::spice::simulate [xcheck_rc_deck] $::xcheck_dir rc {}
    set f [xcheck_f3db [xcheck_read_points [file join $::xcheck_dir rc.txt]]]
    expr {abs($f / 1e9 - 1.0) <= 0.02 ? 1 : "read $f Hz"}
} -result 1

test crosscheck-f3db-never-falls {a magnitude that falls 2.9 dB and no further fails} -body {
    set points {}
    foreach f {1e6 1e7 1e8 1e9 1e10} m {1.0 0.99 0.9 0.72 0.7170} { lappend points [list $f $m] }
    refuses {xcheck_f3db $points} "*never falls 3 dB*"
} -result 1

test crosscheck-f3db-garbled {a line that is not two numbers, or frequencies that do not rise, fail} -body {
    set path [xcheck_write garbled.txt " 1.0e6 1.0\n 1.0e7 high\n"]
    list [refuses {xcheck_f3db [xcheck_read_points $path]} "*not two numbers*"] \
        [refuses {xcheck_f3db {{1e7 1.0} {1e6 0.5}}} "*does not rise*"] \
        [refuses {xcheck_read_points [file join $::xcheck_dir missing.txt]} "f3db: no file*"]
} -result {1 1 1}

# band checks of both cross-checks, just inside and just past each end

test crosscheck-ratio-band-ends {0.75 and 1.33 pass, 0.7499 and 1.3301 fail; 0.6 and 1.6 pass, 0.5999 and 1.6001 fail} -body {
    set out {}
    foreach {ratio low high} {0.75 0.75 1.33 0.7499 0.75 1.33 1.33 0.75 1.33 1.3301 0.75 1.33
            0.6 0.6 1.6 0.5999 0.6 1.6 1.6 0.6 1.6 1.6001 0.6 1.6} {
        lappend out [expr {[xcheck_ratio_within $ratio $low $high] eq "1"}]
    }
    set out
} -result {1 0 1 0 1 0 1 0}

# track bandwidth against the ac of the static case

proc xcheck_track {} {
    if {![info exists ::xcheck_track]} {
        set ::xcheck_track [track_boost $::xcheck_process $::xcheck_temp $::xcheck_vdd [file join $::xcheck_dir track]]
    }
    return $::xcheck_track
}

proc xcheck_track_ac {} {
    if {![info exists ::xcheck_track_ac]} {
        set track [xcheck_track]
        set vgatep [expr {[dict get $track gate_p_v] + [dict get $track input_p_v]}]
        set vgaten [expr {[dict get $track gate_n_v] + [dict get $track input_n_v]}]
        set params [list vdd $::xcheck_vdd vcm $::sampler::params::vcm vgatep $vgatep vgaten $vgaten]
        set dir [file join $::xcheck_dir track_ac]
        file delete [file join $dir track_ac.txt]
        set deck [case_deck track_ac.sp $::xcheck_process $::xcheck_temp $params]
        # the deck prints no figure; its magnitude file is read instead
        sizing::spice::simulate $deck $dir track_ac {}
        set ::xcheck_track_ac [xcheck_f3db [xcheck_read_points [file join $dir track_ac.txt]]]
    }
    return $::xcheck_track_ac
}

# The 10-90 % rise gives the 3 dB frequency as 0.35 / t_r only for a single pole. The track path has more than
# one (S1 and S2 with the plates' parasitics between them; S1's gate moves with its input in the bench and is held
# still here), hence the band of 0.75 to 1.33, which still leaves a factor of 2 outside.
test crosscheck-track-ac {bw_hz of the track bench over f_3dB of the static track case's ac, at tt 27 C 1.2 V,
    within 0.75 to 1.33} -body {
    set bench [dict get [xcheck_track] bw_hz]
    set ac [xcheck_track_ac]
    puts "crosscheck-track-ac: bench [format %.4g $bench] Hz, ac [format %.4g $ac] Hz, ratio [format %.4f [expr {$bench / $ac}]]"
    xcheck_ratio_within [expr {$bench / $ac}] 0.75 1.33
} -result 1

# supply current against f C V by hand

# gate and drain junction capacitance per um at the cross-check's point, F, from the 1 um fingers of the device
# data: n15w100 for every nfet and p35w100 for every pfet
proc xcheck_per_um {} {
    set table [sizing::devices::read [file join $::root tests cases devices.txt]]
    set columns [lrange $sizing::devices::columns 4 end]
    set out {}
    foreach {kind row} {n n15w100 p p35w100} {
        set values [dict get $table [list $::xcheck_process $row $::xcheck_temp 0.00]]
        dict set out $kind cgg [lindex $values [lsearch $columns cgg_f]]
        dict set out $kind cjd [lindex $values [lsearch $columns cjd_f]]
    }
    return $out
}

# MOS devices of the sampler in the netlist PATH, flattened as the benches instantiate it, as
# {name kind width_um {terminal net ...}}
proc xcheck_mos {path} {
    if {![file readable $path]} { error "fcv: cannot read the netlist $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set cells [stress::parse $text]
    stress::check $cells
    if {![dict exists $cells $stress::top]} { error "fcv: $path defines no subcircuit $stress::top" }

    set out {}
    foreach device [stress::flatten $cells $stress::top $stress::instance $stress::bench_nets] {
        lassign $device name model terminals params
        switch -glob -- $model {
            *nfet* { set kind n }
            *pfet* { set kind p }
            *cap_mim* continue
            default { error "fcv: $name is a $model, which has no capacitance per um here" }
        }
        if {![dict exists $params w] || ![string is double -strict [dict get $params w]] || [dict get $params w] <= 0} {
            error "fcv: $name gives no width in um"
        }
        foreach key {m nf mult} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "fcv: $name has $key=[dict get $params $key], which this count does not multiply"
            }
        }
        lappend out [list $name $kind [dict get $params w] $terminals]
    }
    if {![llength $out]} { error "fcv: $path holds no MOS device" }
    return $out
}

# capacitance on each net of NETS, F: gate widths times cgg, drain and source widths times cjd
proc xcheck_net_caps {devices nets per_um} {
    set out {}
    foreach net $nets { dict set out $net 0.0 }
    foreach device $devices {
        lassign $device name kind width terminals
        dict for {terminal net} $terminals {
            if {![dict exists $out $net]} continue
            switch -- $terminal {
                g { set c [dict get $per_um $kind cgg] }
                d - s { set c [dict get $per_um $kind cjd] }
                default continue
            }
            dict set out $net [expr {[dict get $out $net] + $width * $c}]
        }
    }
    return $out
}

# Supply current by hand, A: f C vdd for every net that swings rail to rail, and for each bootstrapped switch the
# charge its boot capacitor takes back from vdd in hold, f C_B (1 - r) (vdd + vin). Rail-to-rail nets are all
# nets but the supplies, the bench's inputs and vcm, the plates and the nets inside the bootstrapped switches;
# clk is left out because the bench's clock source charges it, not vdd.
# Left out: crowbar current while both devices of a gate conduct on an edge, and the precharge pfet's, which
# feeds the boosted node from vdd at the start of track until its gate catches up; wiring and n-well
# capacitance; the boosted nodes' partial swings other than the boot capacitor's refill. Counted roughly: the
# internal nodes of the NOR gates' pfet stacks, which swing less than rail to rail, as full swings, and pfets
# longer than 0.35 um at the 0.35 um gate capacitance per um.
proc xcheck_fcv {path} {
    set devices [xcheck_mos $path]
    set per_um [xcheck_per_um]
    set quiet [list vdd 0 vinp vinn clk vcm voutp voutn $stress::instance.tp $stress::instance.tn]

    set fh [open $path]; set cells [stress::parse [read $fh]]; close $fh
    set boosted {}
    foreach entry [dict get $cells $stress::top instances] {
        lassign $entry number name nodes model
        if {$model eq "bootswitch"} { lappend boosted $stress::instance.$name }
    }

    set nets {}
    foreach device $devices {
        foreach net [dict values [lindex $device 3]] {
            if {$net in $quiet || $net in $nets} continue
            set inside 0
            foreach prefix $boosted {
                if {[string match $prefix.* $net]} { set inside 1 }
            }
            if {!$inside} { lappend nets $net }
        }
    }
    set caps [xcheck_net_caps $devices $nets $per_um]
    set clock_a 0.0
    dict for {net c} $caps { set clock_a [expr {$clock_a + $::xcheck_fs_hz * $c * $::xcheck_vdd}] }

    # C_P: the boosted gate node and the boot capacitor's top plate, C_B apart
    set c_boot [expr {[prim::caparray::cap_fF $::sampler::params::boot] * 1e-15}]
    set vin $::sampler::params::vcm
    set boot {}
    set boot_a 0.0
    foreach prefix $boosted {
        set parts [xcheck_net_caps $devices [list $prefix.g $prefix.ct] $per_um]
        dict for {net c} $parts {
            if {$c <= 0} { error "fcv: no device on $net, the boosted node of $prefix" }
        }
        set c_parasitic [expr {[dict get $parts $prefix.g] + [dict get $parts $prefix.ct]}]
        set r [expr {$c_boot / ($c_boot + $c_parasitic)}]
        set i [expr {$::xcheck_fs_hz * $c_boot * (1.0 - $r) * ($::xcheck_vdd + $vin)}]
        dict set boot $prefix [dict create c_b_f $c_boot c_p_f $c_parasitic r $r current_a $i]
        set boot_a [expr {$boot_a + $i}]
    }
    return [dict create nets $caps clock_a $clock_a boot $boot boot_a $boot_a total_a [expr {$clock_a + $boot_a}]]
}

proc xcheck_sampler {body} {
    return ".subckt sampler [join $stress::ports]\n$body\n.ends sampler\n"
}

test crosscheck-fcv-inverter {an inverter on clk driving a 3 um nfet gate: C on its output and the current by
    hand} -body {
    set path [xcheck_write inverter.sp [xcheck_sampler [join {
        {xp a clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35}
        {xn a clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15}
        {xload vss a vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15}} \n]]]
    set u [xcheck_per_um]
    set c [expr {2 * [dict get $u p cjd] + 1 * [dict get $u n cjd] + 3 * [dict get $u n cgg]}]
    set i [expr {25e6 * $c * 1.2}]
    set hand [xcheck_fcv $path]
    list [dict keys [dict get $hand nets]] [expr {abs([dict get $hand nets xdut.a] / $c - 1.0) < 1e-9}] \
        [expr {abs([dict get $hand total_a] / $i - 1.0) < 1e-9}]
} -result {xdut.a 1 1}

test crosscheck-fcv-bootstrap {a bootstrapped switch: its gate and top-plate nets go into C_P and not into the
    rail-to-rail sum, its hold net into the sum} -body {
    set text ".subckt bootswitch in out hold vdd vss\n"
    append text "xs1 in g out in sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15\n"
    append text "xpass ct hold g ct sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35\n"
    append text "xboot ct cb sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
    append text ".ends bootswitch\n"
    append text [xcheck_sampler "xbootp vinp tp hold vdd vss bootswitch"]
    set path [xcheck_write bootswitch.sp $text]
    set u [xcheck_per_um]
    set c_p [expr {4 * [dict get $u n cgg] + 2 * 2 * [dict get $u p cjd]}]
    set c_b [expr {[prim::caparray::cap_fF $::sampler::params::boot] * 1e-15}]
    set r [expr {$c_b / ($c_b + $c_p)}]
    set i_boot [expr {25e6 * $c_b * (1.0 - $r) * (1.2 + $::sampler::params::vcm)}]
    set i_hold [expr {25e6 * 2 * [dict get $u p cgg] * 1.2}]
    set hand [xcheck_fcv $path]
    list [dict keys [dict get $hand nets]] [expr {abs([dict get $hand boot xdut.xbootp c_p_f] / $c_p - 1.0) < 1e-9}] \
        [expr {abs([dict get $hand total_a] / ($i_boot + $i_hold) - 1.0) < 1e-9}]
} -result {xdut.hold 1 1}

test crosscheck-fcv-garbled {a missing netlist, a device without a width and a width that is no number fail} -body {
    set nowidth [xcheck_write nowidth.sp [xcheck_sampler "xn a clk vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15"]]
    set badwidth [xcheck_write badwidth.sp [xcheck_sampler "xn a clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1u2 l=0.15"]]
    list [refuses {xcheck_fcv [file join $::xcheck_dir missing.sp]} "fcv: cannot read*"] \
        [refuses {xcheck_fcv $nowidth} "*gives no width*"] [refuses {xcheck_fcv $badwidth} "*gives no width*"]
} -result {1 1 1}

proc xcheck_sfdr {} {
    if {![info exists ::xcheck_sfdr]} {
        set ::xcheck_sfdr [bench_run sfdr $::xcheck_process $::xcheck_temp $::xcheck_vdd \
            [file join $::xcheck_dir sfdr] {} {} {idd_ua}]
    }
    return $::xcheck_sfdr
}

test crosscheck-idd-fcv {idd_ua of the sfdr bench at tt 27 C 1.2 V is positive and within 0.6 to 1.6 of f C V by
    hand} -body {
    set sim [dict get [xcheck_sfdr] idd_ua]
    set hand [xcheck_fcv [file join $::root build spice sampler.spice]]
    set hand_ua [expr {[dict get $hand total_a] * 1e6}]
    puts [format "crosscheck-idd-fcv: simulated %.4f uA, by hand %.4f uA (phases %.4f uA, bootstrap %.4f uA), ratio %.4f" \
        $sim $hand_ua [expr {[dict get $hand clock_a] * 1e6}] [expr {[dict get $hand boot_a] * 1e6}] [expr {$sim / $hand_ua}]]
    list [expr {$sim > 0}] [xcheck_ratio_within [expr {$sim / $hand_ua}] 0.6 1.6]
} -result {1 1}
