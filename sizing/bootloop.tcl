namespace eval sizing::bootloop {
    variable period_s 40e-9
    variable edge_s 0.1e-9
    variable load_f 60e-15
    variable cycles 4
    variable stress_limit_v 1.95

    # The loop as drawn in sampler/bootswitch.spice, a device an instance: name, primitive, parameters and nets,
    # the ports in, out, hold, vdd and vss on the loop's nets in, out, clkb, vdd and 0.
    variable schematic [file join [file dirname [file dirname [file normalize [info script]]]] sampler bootswitch.spice]
    proc devices {} {
        variable schematic
        set path $schematic
        set fh [open $path]; set cells [stress::parse [read $fh]]; close $fh
        set map {in in out out hold clkb vdd vdd vss 0}
        set primitives [sampler::params::cells]
        set out {}
        foreach entry [dict get $cells bootswitch instances] {
            lassign $entry number name nodes cell
            if {![dict exists $primitives $cell]} { error "bootloop: $path line $number calls $cell, no primitive cell" }
            set nets [lmap node $nodes { expr {[dict exists $map $node] ? [dict get $map $node] : $node} }]
            lappend out [list [string range $name 1 end] {*}[dict get $primitives $cell] $nets]
        }
        return $out
    }

    proc lib_line {corner} {
        return ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $corner"
    }

    proc nano {seconds} { return [format %.6gn [expr {$seconds * 1e9}]] }

    # subcircuit text, instance line, and every device inside as {name model {terminal net ...}}
    proc instance {name prim params nets} {
        set text [prim::${prim}::netlist $name $params]
        if {![regexp -line {^\.subckt \S+ (.*)$} $text -> ports]} { error "bootloop: no .subckt line for $name" }
        if {[llength $ports] != [llength $nets]} { error "bootloop: $name has ports {$ports}, given nets {$nets}" }
        set map {}
        foreach port $ports net $nets { dict set map $port $net }
        set devices {}
        foreach line [split $text \n] {
            if {![regexp -nocase {^X} $line]} continue
            set model [lindex [lsearch -all -inline -not -glob $line *=*] end]
            set names [dict get $stress::kit $model]
            set terminals {}
            foreach terminal $names port [lrange $line 1 [llength $names]] {
                lappend terminals $terminal [dict get $map $port]
            }
            lappend devices [list $name.[lindex $line 0] $model $terminals]
        }
        return [list $text "x$name $nets $name" $devices]
    }

    proc deck {corner temp vdd vin} {
        variable period_s; variable edge_s; variable load_f; variable cycles
        set out "* bootstrap loop of the input switch S1, one side, $corner $temp C $vdd V, vin $vin V\n"
        append out "[lib_line $corner]\n.temp $temp\n"
        append out ".param vdd=$vdd vin=$vin period=$period_s edge=$edge_s\n\n"

        set devices {}
        set instances {}
        foreach device [devices] {
            lassign $device name prim params nets
            lassign [instance $name $prim $params $nets] text line inside
            append out $text\n
            lappend instances $line
            lappend devices {*}$inside
        }
        append out [join $instances \n]\n\n

        # bench
        append out "cload out 0 $load_f\n"
        append out "vsupply vdd 0 {vdd}\nvinput in 0 {vin}\n"
        append out "vclkb clkb 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})\n"
        append out ".tran 10p [nano [expr {($cycles + 0.5) * $period_s}]]\n\n"

        # Reads 1 ns before the end of the last track phase and of the hold before it, and 14 ns earlier. The
        # supply feeds only the precharge device, so its charge over the first 5 ns of track is what the
        # precharge adds to the boosted node (negative: takes from it) before its gate has caught up with ct.
        set track_end [expr {$cycles * $period_s}]
        set hold_end [expr {$track_end - $period_s / 2.0}]
        append out ".control\nset num_threads = 1\nrun\n"
        append out "let vgs = v(g) - v(in)\nlet boot = v(ct) - v(cb)\n"
        append out "meas tran vgs_end find vgs at=[nano [expr {$track_end - 1e-9}]]\n"
        append out "meas tran vgs_early find vgs at=[nano [expr {$track_end - 15e-9}]]\n"
        append out "meas tran boot_end find boot at=[nano [expr {$hold_end - 1e-9}]]\n"
        append out "meas tran boot_early find boot at=[nano [expr {$hold_end - 15e-9}]]\n"
        append out "meas tran supply_charge integ i(vsupply) from=[nano [expr {$hold_end}]] to=[nano [expr {$hold_end + 5e-9}]]\n"
        append out "let track_drift = abs(vgs_end - vgs_early)\n"
        append out "let hold_drift = abs(boot_end - boot_early)\n"
        append out "let precharge_charge = -supply_charge\n"
        append out [stress::measures [stress::pairs $devices]]
        append out "echo \"vgs_v = \$&vgs_end\"\n"
        append out "echo \"boot_v = \$&boot_end\"\n"
        append out "echo \"track_drift_v = \$&track_drift\"\n"
        append out "echo \"hold_drift_v = \$&hold_drift\"\n"
        append out "echo \"precharge_charge_c = \$&precharge_charge\"\n"
        append out ".endc\n.end\n"
        return $out
    }

    proc figures {} { return {vgs_v boot_v track_drift_v hold_drift_v vstress_v precharge_charge_c} }

    # The same bench round a whole bootswitch subcircuit read from NETLIST (the schematic's or an extraction),
    # its inner nets probed through the instance.
    proc netlist_deck {corner temp vdd vin netlist} {
        variable period_s; variable edge_s; variable load_f; variable cycles
        if {![file readable $netlist]} { error "bootloop: cannot read $netlist" }
        set fh [open $netlist]; set text [read $fh]; close $fh
        if {![regexp -line -nocase {^\.subckt bootswitch in out hold vdd vss\s*$} $text]} {
            error "bootloop: $netlist defines no bootswitch with the ports in out hold vdd vss"
        }
        set out "* bootstrap loop of the input switch S1 from [file tail $netlist], $corner $temp C $vdd V, vin $vin V\n"
        append out "[lib_line $corner]\n.temp $temp\n"
        append out ".param vdd=$vdd vin=$vin period=$period_s edge=$edge_s\n"
        append out ".include [file normalize $netlist]\n"
        append out "xbs in out clkb vdd 0 bootswitch\n"
        append out "cload out 0 $load_f\n"
        append out "vsupply vdd 0 {vdd}\nvinput in 0 {vin}\n"
        append out "vclkb clkb 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})\n"
        append out ".tran 10p [nano [expr {($cycles + 0.5) * $period_s}]]\n\n"
        set track_end [expr {$cycles * $period_s}]
        append out ".control\nset num_threads = 1\nrun\n"
        append out "let vgs = v(xbs.g) - v(in)\n"
        append out "meas tran vgs_end find vgs at=[nano [expr {$track_end - 1e-9}]]\n"
        append out "echo \"vgs_v = \$&vgs_end\"\n"
        append out ".endc\n.end\n"
        return $out
    }

    # vgs at the end of track from NETLIST at VIN and VIN - STEP, and the C_P that the slope of vgs against vin
    # gives, -(1 - r) in the hand formula, with C_B at the kit's model
    proc netlist_run {corner temp vdd vin netlist dir {step 0.3}} {
        set name [file rootname [file tail $netlist]]
        set upper [sizing::spice::simulate [netlist_deck $corner $temp $vdd $vin $netlist] $dir \
            loop_${name}_${corner}_${temp}_$vin {vgs_v}]
        set lower_vin [format %.6g [expr {$vin - $step}]]
        set lower [sizing::spice::simulate [netlist_deck $corner $temp $vdd $lower_vin $netlist] $dir \
            loop_${name}_${corner}_${temp}_$lower_vin {vgs_v}]
        set slope [expr {([dict get $upper vgs_v] - [dict get $lower vgs_v]) / $step}]
        if {$slope >= 0 || $slope <= -1} { error "bootloop: vgs moves [format %.4f $slope] V per V of vin, outside (-1, 0)" }
        set c_boot [expr {[prim::caparray::cap_fF $::sampler::params::boot] * 1e-15}]
        return [dict create vgs_v [dict get $upper vgs_v] slope $slope c_slope_f [expr {$c_boot * -$slope / (1.0 + $slope)}]]
    }

    proc run {corner temp vdd vin dir} {
        set name bootloop_${corner}_${temp}_${vdd}_$vin
        return [sizing::spice::simulate [deck $corner $temp $vdd $vin] $dir $name [figures]]
    }

    proc stress_check {figures} {
        variable stress_limit_v
        if {![dict exists $figures vstress_v]} { error "bootloop: no vstress_v among the figures" }
        set v [dict get $figures vstress_v]
        if {![string is double -strict $v]} { error "bootloop: vstress_v = '$v' is not a number" }
        if {$v > $stress_limit_v} { error "bootloop: $v V across a device's terminals, over $stress_limit_v V" }
        return $v
    }

    # The loop frozen in track without C_B: S1's gate and ct driven at VG, vin on cb through follow. Each
    # device's terminals on those nodes go through their own probe, so the capacitance into the node at 10 MHz
    # (small-signal, at that bias) is read per device.
    proc cgate_deck {corner temp vdd vin vg} {
        variable load_f
        set out "* gate node of the bootstrap loop frozen in track, $corner $temp C $vdd V, vin $vin V, g at $vg V\n"
        append out "[lib_line $corner]\n.temp $temp\n"
        append out ".param vdd=$vdd vin=$vin vg=$vg\n\n"
        set instances {}
        set probes {}
        set sums {}
        foreach device [devices] {
            lassign $device name prim params nets
            if {$name eq "boot"} continue
            set probed {}
            set renamed {}
            foreach net $nets {
                if {$net in {g ct}} {
                    if {$net ni $probed} {
                        lappend probed $net
                        lappend probes "vprobe_${name}_$net $net ${net}_$name 0"
                    }
                    set net ${net}_$name
                }
                lappend renamed $net
            }
            lassign [instance $name $prim $params $renamed] text line
            append out $text\n
            lappend instances $line
            if {[llength $probed]} {
                set currents {}
                foreach net $probed { lappend currents "i(vprobe_${name}_$net)" }
                dict set sums $name [join $currents " + "]
            }
        }
        append out [join $instances \n]\n[join $probes \n]\n\n
        append out "cload out 0 $load_f\n"
        append out "vsupply vdd 0 {vdd}\nvinput in 0 {vin}\nvclkb clkb 0 0\n"
        append out "vgate g 0 dc {vg} ac 1\nvtop ct 0 dc {vg} ac 1\n"
        append out ".ac lin 1 10meg 10meg\n\n"
        append out ".control\nset num_threads = 1\nrun\n"
        append out "let c_gate = 0\n"
        dict for {name currents} $sums {
            append out "let c_$name = imag($currents) / (2 * pi * 10e6)\n"
            append out "let c_gate = c_gate + c_$name\n"
            append out "echo \"c_${name}_f = \$&c_$name\"\n"
        }
        append out "echo \"c_gate_f = \$&c_gate\"\n"
        append out ".endc\n.end\n"
        return $out
    }

    # C_P of the loop two ways, F: from the slope of vgs against vin between VIN and VIN - STEP, which the hand
    # formula gives as -(1 - r), and small-signal at the track bias, in total and per device. LOOP, the figures
    # of run at VIN, saves that run when given.
    proc c_gate_sim {corner temp vdd vin dir {loop {}} {step 0.3}} {
        if {![llength $loop]} { set loop [run $corner $temp $vdd $vin $dir] }
        set lower [run $corner $temp $vdd [format %.6g [expr {$vin - $step}]] $dir]
        set slope [expr {([dict get $loop vgs_v] - [dict get $lower vgs_v]) / $step}]
        if {$slope >= 0 || $slope <= -1} { error "bootloop: vgs moves [format %.4f $slope] V per V of vin, outside (-1, 0)" }
        set c_boot [expr {[prim::caparray::cap_fF $::sampler::params::boot] * 1e-15}]
        set c_slope [expr {$c_boot * -$slope / (1.0 + $slope)}]

        set wanted {c_gate_f}
        foreach device [devices] {
            lassign $device name prim params nets
            if {$name ne "boot" && ("g" in $nets || "ct" in $nets)} { lappend wanted c_${name}_f }
        }
        set vg [expr {[dict get $loop vgs_v] + $vin}]
        set small [sizing::spice::simulate [cgate_deck $corner $temp $vdd $vin $vg] $dir cgate_${corner}_${temp}_$vdd $wanted]
        return [dict merge $small [dict create slope $slope c_slope_f $c_slope vgs_lower_v [dict get $lower vgs_v]]]
    }

    # the C_P that puts the hand formula on VGS, in the unit of C_BOOT
    proc c_implied {c_boot vdd vin vgs} {
        return [expr {$c_boot * ($vdd - $vgs) / ($vgs + $vin)}]
    }
}
