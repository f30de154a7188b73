namespace eval sizing::ronsweep {
    # One deck a corner. Each switch has its channel at vch, 10 mV across either way, its gate at vg and its
    # body at vb; the dummies' gates are low. PARTS is a list of {name netlist_file subckt ports vch vg vb}, with
    # ports the subcircuit's pins named a, b, g, body or tied to 0.
    proc deck {corner temp parts} {
        set out "* on-resistance of each sized switch by a dc sweep, $corner $temp C\n"
        append out ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $corner\n"
        append out ".temp $temp\n"
        set files {}
        foreach part $parts {
            lassign $part name file
            if {$file ni $files} { lappend files $file; append out ".include [file normalize $file]\n" }
        }
        set measures {}
        foreach part $parts {
            lassign $part name file subckt pins vch vg vb
            set nodes {}
            foreach pin $pins {
                lappend nodes [expr {$pin eq "0" ? "0" : "${name}_$pin"}]
            }
            append out "x$name $nodes $subckt\n"
            append out "va$name ${name}_a 0 dc $vch\n"
            append out "vb$name ${name}_b 0 dc $vch\n"
            append out "vg$name ${name}_g 0 dc $vg\n"
            if {"body" in $pins} { append out "vbody$name ${name}_body 0 dc $vb\n" }
            lappend measures $name $vch
        }
        append out ".control\nset noaskquit\n"
        foreach {name vch} $measures {
            append out "dc va$name [expr {$vch - 0.01}] [expr {$vch + 0.01}] 0.01\n"
            append out "let ron = (0.02) / (i(va$name)\[0\] - i(va$name)\[2\])\n"
            append out "echo \"ron_${name}_ohm = \$&ron\"\n"
        }
        append out ".endc\n.end\n"
        return $out
    }

    proc run {corner temp parts dir} {
        set name ronsweep_${corner}_[string map {- m} $temp]
        set wanted [lmap part $parts { format ron_%s_ohm [lindex $part 0] }]
        set figures [sizing::spice::simulate [deck $corner $temp $parts] $dir $name $wanted]
        set result {}
        foreach part $parts {
            set name [lindex $part 0]
            dict set result $name [dict get $figures ron_${name}_ohm]
        }
        return $result
    }
}
