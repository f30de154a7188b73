source [file join $::root tests bench.tcl]
source [file join $::root sizing boosted.tcl]
sizing::model::load [file join $::root tests cases devices.txt]

proc layout_primcheck {mag} {
    set rc [catch {exec env MAG=$mag magic -dnull -noconsole -rcfile [magicrc] \
        [file join $::root checks primcheck.tcl] < /dev/null 2>@1} out opts]
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "primcheck did not run: $out" }
        set status [lindex $code 2]
    }
    return [list $status [lsearch -all -inline [split $out \n] "primcheck:*"]]
}

proc schematic_ports {cell} {
    set fh [open [file join $::root sampler $cell.spice]]; set text [read $fh]; close $fh
    return [subckt_ports $text]
}

# layout script
test layout-unknown-cell {the layout script refuses a cell it does not draw, exit 1} -body {
    set dir [file join $::scratch layout-unknown]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::root sampler] [file join $::root prims] $dir
    lassign [layout_build $dir nocell] status out
    list $status [string match "*unknown cell 'nocell' (known: bootswitch phases sampler)*" $out] \
        [llength [glob -nocomplain -directory [file join $dir build mag] *.mag]]
} -result {1 1 0}

foreach cell {bootswitch phases sampler} {
    test layout-ports-$cell "the ports of build/mag/$cell.mag come in the order of its schematic" -body {
        set drawn [mag_ports [file join $::root build mag $cell.mag]]
        expr {$drawn eq [schematic_ports $cell] ? "equal" : "drawn {$drawn}, schematic {[schematic_ports $cell]}"}
    } -result equal
}

test layout-ports-order-sensed {the port comparison sees two ports swapped in a copy of the layout} -body {
    set fh [open [file join $::root build mag bootswitch.mag]]; set text [read $fh]; close $fh
    set swapped [string map {"port 1 nsew" "port 2 nsew" "port 2 nsew" "port 1 nsew"} $text]
    set path [file join $::scratch swapped.mag]
    set fh [open $path w]; puts -nonewline $fh $swapped; close $fh
    expr {[mag_ports $path] eq [schematic_ports bootswitch]}
} -result 0

test layout-device-in-top {a device layer painted into the top cell of a copy's bootswitch fails primcheck, the clean copy passes} -body {
    set clean [sampler_copy [file join $::scratch layout-clean]]
    set faulty [sampler_copy [file join $::scratch layout-faulty] device_in_top.patch]
    set out {}
    foreach dir [list $clean $faulty] {
        lassign [layout_build $dir bootswitch] status log
        if {$status} { error "layout of bootswitch in $dir failed: [string range $log end-600 end]" }
        lassign [layout_primcheck [file join $dir build mag bootswitch.mag]] status lines
        lappend out $status [regsub -all {\(\S+, \S+\)} [lindex $lines 0] (X,Y)]
    }
    set out
} -result {0 {primcheck: bootswitch passed (9 subcells)} 1 {primcheck: device layer ndiff painted in the top cell of bootswitch at (X,Y) um}}

# sampler floorplan

# instance -> {a b c d e f} of each use of a .mag, in um
proc mag_uses {path} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]
    foreach line $lines {
        if {[regexp {^use \S+\s+(\S+)} $line -> inst]} continue
        if {[regexp {^transform (.*)$} $line -> t]} {
            lassign $t a b c d e f
            dict set out $inst [list $a $b [expr {$c * 0.005}] $d $e [expr {$f * 0.005}]]
        }
    }
    return $out
}

# label -> {x y} centre of each label of a .mag, in um
proc mag_labels {path} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]
    foreach line $lines {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x0 y0 x1 y1 name]} {
            dict set out $name [list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
        }
    }
    return $out
}

# the bounding box of a built cell, by Magic
proc mag_bbox {path} {
    set script [file join $::scratch bbox.tcl]
    set fh [open $script w]
    puts $fh "addpath [list [file dirname $path]]\nunits microns\nload [file rootname [file tail $path]] -silent\nselect top cell\nputs \"bbox: \[box values\]\"\nquit -noprompt"
    close $fh
    catch {exec magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out
    if {![regexp -line {^bbox: (.*)$} $out -> box]} { error "Magic gave no bounding box of $path: [string range $out end-400 end]" }
    return $box
}

# The pairs of instances whose transforms are not mirror images about x = 0: the right one's is the left
# one's with its x terms negated.
proc mirror_misses {uses pairs} {
    set out {}
    foreach {left right} $pairs {
        if {![dict exists $uses $left] || ![dict exists $uses $right]} { lappend out "$left/$right missing"; continue }
        lassign [dict get $uses $left] a b c d e f
        set want [list [expr {-$a}] [expr {-$b}] [expr {-$c}] $d $e $f]
        set ok 1
        foreach x $want y [dict get $uses $right] { if {abs($x - $y) > 1e-6} { set ok 0 } }
        if {!$ok} { lappend out "$left/$right" }
    }
    return $out
}

test layout-sampler-mirror {bootswitches, S2 and S3 of the two halves are mirror images about the centre line} -body {
    mirror_misses [mag_uses [file join $::root build mag sampler.mag]] {xbootp xbootn xs2p xs2n xs3p xs3n}
} -result {}

test layout-sampler-mirror-sensed {a copy with S2- moved by one grid step, and one without S3-, are both seen} -body {
    set uses [mag_uses [file join $::root build mag sampler.mag]]
    set moved $uses
    dict set moved xs2n [lreplace [dict get $uses xs2n] 2 2 [expr {[lindex [dict get $uses xs2n] 2] + 0.005}]]
    set cut [dict remove $uses xs3n]
    list [mirror_misses $moved {xs2p xs2n xs3p xs3n}] [mirror_misses $cut {xs2p xs2n xs3p xs3n}]
} -result {xs2p/xs2n {{xs3p/xs3n missing}}}

test layout-sampler-centre {the holding array sits on the centre line and the phase outputs reach their trunks there} -body {
    set path [file join $::root build mag sampler.mag]
    set labels [mag_labels $path]
    set off {}
    foreach net {early earlyb hold reset} {
        set x [lindex [dict get $labels $net] 0]
        if {abs($x) > 1.1} { lappend off "$net at x $x" }
    }
    set uses [mag_uses $path]
    lassign [dict get $uses xhold] a b c d e f
    # turned a quarter to the left, the array's lanes at t1 and t2 of the cell land at x = c - y
    set lanes {}
    foreach pin {t1 t2} {
        set fh [open [file join $::root build mag sampler_hold.mag]]; set text [read $fh]; close $fh
        regexp -line "^rlabel metal4 -?\\d+ (-?\\d+) -?\\d+ (-?\\d+) \\d+ $pin\$" $text -> y0 y1
        lappend lanes [expr {$c - ($y0 + $y1) * 0.0025}]
    }
    list $off [expr {abs([lindex $lanes 0] + [lindex $lanes 1]) < 0.006}] [expr {[lindex $lanes 0] < 0}]
} -result {{} 1 1}

test layout-sampler-edges {inputs and clock on the top edge, outputs, vcm and vss on the bottom edge} -body {
    set path [file join $::root build mag sampler.mag]
    lassign [mag_bbox $path] x0 y0 x1 y1
    set labels [mag_labels $path]
    set out {}
    foreach port {vinp vinn clk vdd} { if {abs([lindex [dict get $labels $port] 1] + 0.2 - $y1) > 1e-6} { lappend out "$port not on the top edge" } }
    foreach port {voutp voutn vcm vss} { if {abs([lindex [dict get $labels $port] 1] - 0.2 - $y0) > 1e-6} { lappend out "$port not on the bottom edge" } }
    set out
} -result {}

# extraction read-back
test parasitics-value {SPICE numbers with and without a scale} -body {
    lmap word {1.5f 2e-18 3.1E-15 4a 0.5p 7} { format %.4g [parasitics::value $word] }
} -result {1.5e-15 2e-18 3.1e-15 4e-18 5e-13 7}

test parasitics-value-garbled {a word that is no number fails} -body {
    list [refuses {parasitics::value x1f} "*not a SPICE number*"] \
        [refuses {parasitics::value {}} "*not a SPICE number*"] \
        [refuses {parasitics::value 1.5q} "*not a SPICE number*"]
} -result {1 1 1}

test parasitics-capacitors-order {a pair's capacitance adds up whichever terminal comes first, pieces joined by base name} -body {
    set caps [parasitics::capacitors "* deck\nC1 g vss 1f\nC2 vss g__label2xt0 2f\nR1 g g__label2xt0 10\nC3 ct ct__x 4f\n"]
    list [dict keys $caps] [format %.3g [dict get $caps {g vss}]]
} -result {{{g vss}} 3e-15}

test parasitics-capacitors-garbled {a capacitor line with a missing field, and a netlist without capacitors, fail} -body {
    list [refuses {parasitics::capacitors "C1 g vss\n"} "*no two-terminal capacitor*"] \
        [refuses {parasitics::capacitors "R1 a b 10\n"} "*no capacitor*"]
} -result {1 1}

test boosted-wiring-split {coupling inside the node is left out, ct to cb adds to C_B, out and cb follow, the rest is fixed} -body {
    set caps [dict create {g vss} 1e-15 {ct in} 2e-15 {ct g} 5e-15 {cb vss} 9e-15 {ct hold} 0.5e-15 {cb g} 0.7e-15 \
        {cb ct} 3e-15 {g out} 0.2e-15]
    set w [sizing::boosted::wiring $caps]
    lmap key {fixed following boost} { format %.3g [dict get $w $key] }
} -result {3.5e-15 9e-16 3e-15}

test boosted-wiring-unlabelled {a netlist in which ct touches no capacitor fails, naming ct} -body {
    refuses {sizing::boosted::wiring [dict create {g vss} 1e-15]} "*net ct*"
} -result 1

test boosted-nwell-area {n-well area from a .mag at magscale 1 2, and its refusals} -body {
    set head "magic\ntech sky130A\nmagscale 1 2\n"
    list [sizing::boosted::nwell_area "$head<< nwell >>\nrect 0 0 200 100\nrect 200 0 300 100\n<< end >>\n"] \
        [refuses {sizing::boosted::nwell_area "$head<< nwell >>\nrect 0 0 200 100\nrect 100 0 300 100\n"} "*overlap*"] \
        [refuses {sizing::boosted::nwell_area "$head<< metal1 >>\nrect 0 0 200 100\n"} "*no nwell*"] \
        [refuses {sizing::boosted::nwell_area "magic\n<< nwell >>\nrect 0 0 200 100\n"} "*magscale*"]
} -result {0.75 1 1 1}

proc boosted_extracted {} {
    if {![info exists ::boosted_caps]} {
        set path [lindex [extracted bootswitch] 0]
        set ::boosted_caps [parasitics::capacitors [parasitics::read_file $path]]
    }
    return $::boosted_caps
}

proc boosted_nwell_f {} {
    set area [sizing::boosted::nwell_area [parasitics::read_file [file join $::root build mag bootswitch_nring.mag]]]
    return [expr {$area * $sizing::boosted::nwell_f_um2}]
}

# Hand check: the extraction's ct to vss holds the n-well's area capacitance, and at most 12 fF of lane and
# plate wiring on top, so a lost or doubled n-well shows.
test boosted-nwell-hand {ct to vss in the extraction lies between the n-well by hand and 12 fF over it} -body {
    set ct_vss [dict get [boosted_extracted] {ct vss}]
    set well [boosted_nwell_f]
    list [expr {$ct_vss >= $well}] [expr {$ct_vss <= $well + 12e-15}] [expr {$well > 5e-15}]
} -result {1 1 1}

proc boosted_loops {} {
    if {![info exists ::boosted_loops]} {
        set dir [file join $::scratch boosted-loops]
        set vin [expr {$::sampler::params::vcm + 0.15}]
        set schematic [file join $::root build spice bootswitch.spice]
        set drawn [lindex [extracted bootswitch] 0]
        foreach case {{ss -40 1.08} {tt 27 1.2}} {
            lassign $case corner temp vdd
            dict set ::boosted_loops $case schematic [sizing::bootloop::netlist_run $corner $temp $vdd $vin $schematic $dir]
            dict set ::boosted_loops $case extracted [sizing::bootloop::netlist_run $corner $temp $vdd $vin $drawn $dir]
        }
    }
    return $::boosted_loops
}

# Second simulation of the wiring figure: the slope of vgs against vin gives C_P of each netlist, and the two
# differ by the layout's fixed wiring, which the slope sees; the read-back must agree within 15 %.
test boosted-slope-second-simulation {C_P by slope, extracted less schematic, agrees with the read-back's wiring at ss -40 C} -body {
    set loops [dict get [boosted_loops] {ss -40 1.08}]
    set added [expr {[dict get $loops extracted c_slope_f] - [dict get $loops schematic c_slope_f]}]
    set wiring [dict get [sizing::boosted::wiring [boosted_extracted]] fixed]
    expr {abs($added / $wiring - 1.0) <= 0.15 ? "agree" : "slope adds [format %.3g $added] F, read-back [format %.3g $wiring] F"}
} -result agree

test boosted-vgs-extracted {S1's boosted vgs after extraction lies within 8 % under the schematic's at ss -40 C and tt} -body {
    set out {}
    dict for {case loops} [boosted_loops] {
        set drawn [dict get $loops extracted vgs_v]
        set schematic [dict get $loops schematic vgs_v]
        lappend out [expr {$drawn < $schematic && $drawn > 0.92 * $schematic}]
    }
    set out
} -result {1 1}

# The sizing's C_P must cover the drawn one, taken from the slope of vgs against vin on the extracted loop, which
# is the C_P of the hand formula; the least ratio is the sizing's at ss -40 C.
test boosted-sizing-covers {the sizing's C_P at ss -40 C covers the extracted loop's, and the ratio meets the least} -body {
    extracted caparray_mid
    set vin [expr {$::sampler::params::vcm + 0.15}]
    set drawn [dict get [boosted_loops] {ss -40 1.08} extracted c_slope_f]
    set w1 [dict get $::sampler::params::s1 w]
    set finger [expr {$w1 / [dict get $::sampler::params::s1 nf]}]
    set sized [expr {[sizing::model::cgg ss n15 -40 $finger] * $w1 + [sizing::ron::input c_gate_wiring]}]
    set least [sizing::bootcap::least_ratio $w1 $finger [dict get [sizing::ron::best_split $::sampler::params::vcm] r1] \
        1.08 $vin [sizing::ron::input cases]]
    set ratio [expr {[prim::caparray::cap_fF $::sampler::params::boot] * 1e-15 / $drawn}]
    list [expr {$drawn <= $sized ? 1 : "drawn [format %.3g $drawn] F over sized [format %.3g $sized] F"}] \
        [expr {$ratio >= $least ? 1 : "ratio $ratio under the least $least"}]
} -result {1 1}

test parasitics-net-totals {each net's whole capacitance, coupling counted once a side, in both orders} -body {
    set caps [dict create {a b} 1e-15 {b c} 2e-15 {a c} 4e-15]
    set t [parasitics::totals $caps]
    lmap net {a b c} { format %.3g [dict get $t $net] }
} -result {5e-15 3e-15 6e-15}
