namespace eval sizing::hold {
    # Routing allowance on each output, F: about 30 um of metal2 from the array's lane to S2 and to the cell
    # edge, at 77 aF/um for a 0.38 um wire. The extracted sampler adds 2.7 fF of S2's own lines and about 1.6 fF
    # of routing, with which no common mode meets the held gain at ff (doc/attempts/held_gain.rst).
    variable route_bottom 2.5e-15
    # wiring on each top plate outside the holding array, F: in the extracted sampler tn has 13.15 fF to nets
    # other than voutn (tp 12.95 fF), of which the array's own lane gives 4.75 fF; 2.9 fF of the rest is S1's input
    # beside its output in the bootswitch
    variable route_top 8.4e-15

    # the kit's library section of each capacitor corner
    variable sections {low ll nominal tt high hh}

    variable extracted {}
    variable root [file dirname [file dirname [file normalize [info script]]]]

    proc library {} { return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] }

    proc read_text {path} {
        if {![file readable $path]} { error "hold: cannot read $path" }
        set fh [open $path]; set text [read $fh]; close $fh
        return $text
    }

    # sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) of the MIM model at capacitor corner CORNER, with the
    # statistical terms at zero, as the library section of that corner sets them
    proc mim {corner} {
        variable sections
        if {![dict exists $sections $corner]} { error "hold: no capacitor corner '$corner' (known: [dict keys $sections])" }
        set section [dict get $sections $corner]
        set lib [library]
        if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl $section" [read_text $lib] -> body]} {
            error "hold: [file tail $lib] has no section $section"
        }
        if {![regexp {\.param corner_factor\s*=\s*(\S+)} $body -> factor] || ![string is double -strict $factor]} {
            error "hold: section $section sets no corner_factor"
        }
        if {![regexp {\.include (continuous/parameters_cap_\w+\.spice)} $body -> file]} {
            error "hold: section $section includes no capacitor parameters"
        }
        set text [read_text [file join [file dirname $lib] $file]]
        set out {}
        foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
            set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
            if {![regexp "\\.param $name = \\{($number)\\+corner_factor\\*($number)\\}" $text -> base step]} {
                error "hold: $file gives $name in a form that is not read here"
            }
            dict set out $name [expr {$base + $factor * $step}]
        }
        dict set out sw_cap_mim_dw [expr {[dict get $out sw_cap_mim_dw] * 1e6}]
        return $out
    }

    # one capacitor of the caparray parameter set PARAMS at capacitor corner CORNER, F
    proc capacitor {params corner} {
        set m [mim $corner]
        set p [prim::caparray::check $params]
        set dw [dict get $m sw_cap_mim_dw]
        return [expr {[dict get $p units] * [dict get $m sw_cap_mim_ca] * ([dict get $p w] + $dw) * ([dict get $p l] + $dw)}]
    }

    # wiring capacitances of an extracted two-capacitor array, F, as a dict keyed by the sorted net pair
    proc read_extracted {path} {
        set text [read_text $path]
        set out {}
        set seen 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {![string match -nocase {c*} $line]} continue
            if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value] || ![string is double -strict $value]} {
                error "hold: cannot read the line '$line' of $path"
            }
            set key [lsort [list $a $b]]
            dict set out $key [expr {([dict exists $out $key] ? [dict get $out $key] : 0.0) + $value}]
            incr seen
        }
        if {!$seen} { error "hold: $path holds no capacitance" }
        return $out
    }

    proc pair {caps a b} {
        set key [lsort [list $a $b]]
        return [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
    }

    # the parasitics of side K (1 or 2) of the holding array: own, the bottom to top plate wiring of its own
    # capacitor; cross, its bottom plate to the other top plate; bottoms, between the two bottom plates;
    # ground, its bottom plate to dum and the substrate, which the sampler ties to vss; top, its top plate's
    # load (ground, dum, twice the coupling to the other top plate and to the other bottom plate)
    proc side {caps k} {
        set j [expr {3 - $k}]
        foreach net [list t$k b$k t$j b$j dum] {
            if {![llength [lsearch -all [concat {*}[dict keys $caps]] $net]]} { error "hold: the extraction has no net $net" }
        }
        set ground 0.0; set top 0.0
        foreach other {dum untied_substrate 0 vss} {
            set ground [expr {$ground + [pair $caps b$k $other]}]
            set top [expr {$top + [pair $caps t$k $other]}]
        }
        set top [expr {$top + 2 * [pair $caps t$k t$j] + [pair $caps t$k b$j]}]
        return [dict create own [pair $caps b$k t$k] cross [pair $caps b$k t$j] bottoms [pair $caps b1 b2] \
            ground $ground top $top]
    }

    # What Magic's extraction counts between the plates of one capacitor through its capm, F: the metal4 over
    # metal3 overlap of its tech file on the units' area. The MIM model holds that capacitance already, so it is
    # taken off the extracted wiring (design review record W-1).
    proc pad_count {params} {
        set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
        if {![regexp -line {^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)\s*$} [read_text $tech] -> aF]
                || ![string is double -strict $aF]} {
            error "hold: [file tail $tech] gives no metal4 over metal3 overlap"
        }
        set p [prim::caparray::check $params]
        return [expr {[dict get $p units] * [dict get $p w] * [dict get $p l] * $aF * 1e-18}]
    }

    # the extraction of the holding array, which must be the set caparray_mid
    proc parasitics {} {
        variable extracted
        if {[dict size $extracted]} { return $extracted }
        lassign [prim::sets::get caparray_mid] prim params
        if {$prim ne "caparray" || [prim::caparray::check $params] ne [prim::caparray::check $sampler::params::hold]} {
            error "hold: caparray_mid is not the holding array of sampler/params.tcl"
        }
        variable root
        set path [file join $root build extracted caparray_mid.spice]
        if {![file exists $path]} {
            error "hold: $path is missing (signoff extract signoff/sampler.toml caparray_mid)"
        }
        set caps [read_extracted $path]
        set extracted [dict create 1 [side $caps 1] 2 [side $caps 2]]
        return $extracted
    }

    # one side's charge sharing in hold: own, what its capacitor and the plates' own wiring hold; cross, its
    # bottom plate to the other top plate; load, everything else on its bottom plate but the routing
    proc terms {k c_hold c_devices} {
        set a [dict get [parasitics] $k]
        set own [expr {$c_hold + [dict get $a own] - [pad_count $sampler::params::hold]}]
        set cross [dict get $a cross]
        set load [expr {$cross + 2 * [dict get $a bottoms] + [dict get $a ground] + $c_devices}]
        return [list $own $cross $load]
    }

    # the magnitude of one side's charge sharing: OWN steps with the input, CROSS against it, and LOAD, which
    # holds CROSS, stays
    proc share {own cross load} {
        return [expr {($own - $cross) / ($own + $load)}]
    }

    # The differential held gain as a magnitude, the lesser of the two sides: in hold the top plates step by
    # the negated input and each bottom plate shares the charge of its own capacitor and of the cross coupling
    # with its load. C_DEVICES is what the devices put on a bottom plate, F.
    proc gain {c_hold c_devices} {
        variable route_bottom
        set least Inf
        foreach k {1 2} {
            lassign [terms $k $c_hold $c_devices] own cross load
            set least [expr {min($least, [share $own $cross [expr {$load + $route_bottom}]])}]
        }
        return $least
    }

    # the greatest wiring from each output to ground, F, in place of the routing allowance, at which the held
    # gain falls to LEAST
    proc budget {c_hold c_devices least} {
        if {![string is double -strict $least] || $least <= 0 || $least >= 1} { error "hold: a held gain of '$least' is no magnitude under 1" }
        set greatest Inf
        foreach k {1 2} {
            lassign [terms $k $c_hold $c_devices] own cross load
            set greatest [expr {min($greatest, ($own - $cross) / $least - $own - $load)}]
        }
        return $greatest
    }

    # the bottom and top plate loads of the wiring, F, the worse side
    proc bottom_wiring {} {
        variable route_bottom
        set worst 0.0
        foreach k {1 2} {
            set a [dict get [parasitics] $k]
            set worst [expr {max($worst, [dict get $a cross] + 2 * [dict get $a bottoms] + [dict get $a ground] + $route_bottom)}]
        }
        return $worst
    }

    proc top_wiring {} {
        variable route_top
        set worst 0.0
        foreach k {1 2} { set worst [expr {max($worst, [dict get [parasitics] $k top] + $route_top)}] }
        return $worst
    }

    proc own_wiring {} {
        return [expr {min([dict get [parasitics] 1 own], [dict get [parasitics] 2 own]) - [pad_count $sampler::params::hold]}]
    }
}
