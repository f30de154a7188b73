source [file join $::root tests bench.tcl]

# one figure of the n15w100 row (a 1 um finger) at tt, 27 C and VSB, from the committed device data
proc pedestal_figure {column vsb} {
    set table [sizing::devices::read [file join $::root tests cases devices.txt]]
    set columns [lrange $sizing::devices::columns 4 end]
    set values [dict get $table [list tt n15w100 27 [format %.2f $vsb]]]
    set index [lsearch $columns $column]
    if {$index < 0} { error "pedestal: no column $column in the device data" }
    return [lindex $values $index]
}

# The charge that S2+ leaves on voutp as it opens, with no dummy on that side, over the node's capacitance, mV.
# Half of the channel charge goes each way. The gate-drain overlap also couples the gate's fall from S2's
# threshold to 0 onto the floating plate, and at these sizes that part is the larger. On the other side the
# dummy, half the size and on the complementary phase, takes back both parts.
proc pedestal_by_hand {vdd} {
    set vcm $sampler::params::vcm
    set width [dict get $sampler::params::s2 w]
    set fingers [dict get $sampler::params::s2 nf]
    set vt [pedestal_figure vt_v $vcm]
    set channel [expr {[pedestal_figure cgg_f $vcm] - [pedestal_figure cg_off_f $vcm]}]
    set overlap [expr {[pedestal_figure cg_off_f $vcm] / 2.0}]
    set charge [expr {$channel * $width * ($vdd - $vcm - $vt) / 2.0 + $overlap * $width * ($vcm + $vt)}]
    # b-side junctions: every other region of the fingers, each one finger wide
    set junction [expr {[pedestal_figure cjd_f $vcm] * $width / $fingers * ($fingers / 2)}]
    set node [expr {[prim::caparray::cap_fF $sampler::params::hold] * 1e-15 + $junction + $overlap * $width}]
    return [expr {-$charge / $node * 1e3}]
}

proc pedestal_fault_copy {dir} {
    sampler_netlist [sampler_copy $dir dummy_removed.patch]
}

test pedestal-fault-one-dummy "the dummy_removed patch takes out S2+'s b-side dummies and nothing else" -body {
    set netlist [pedestal_fault_copy [file join $::scratch pedestal-fault-count]]
    set fh [open $netlist]; set text [read $fh]; close $fh
    set bare [regexp -all -line {^XDb\d+ } [lindex [regexp -inline {\.subckt sampler_s2_bare .*?\.ends} $text] 0]]
    set full [regexp -all -line {^XDb\d+ } [lindex [regexp -inline {\.subckt sampler_s2 .*?\.ends} $text] 0]]
    list $bare $full [regexp -line {^xs2p .* sampler_s2_bare$} $text] [regexp -line {^xs2n .* sampler_s2$} $text]
} -result {0 2 1 1}

test pedestal-as-drawn "the schematic as drawn, with no mismatch, gives no pedestal at tt, 1.08 V" -body {
    set figures [bench_run pedestal tt 27 1.08 [file join $::scratch pedestal-drawn] {} {} {ped_mv vstress_v}]
    expr {abs([dict get $figures ped_mv]) < 0.05 ? 1 : [dict get $figures ped_mv]}
} -result 1

test pedestal-by-hand "with S2+'s b-side dummy removed the pedestal agrees with the hand estimate within 1.5, sign included" -body {
    set netlist [pedestal_fault_copy [file join $::scratch pedestal-fault]]
    set figures [bench_run pedestal tt 27 1.08 [file join $::scratch pedestal-fault run] $netlist {} {ped_mv}]
    set simulated [dict get $figures ped_mv]
    set hand [pedestal_by_hand 1.08]
    puts "pedestal-by-hand: simulated $simulated mV, by hand [format %.2f $hand] mV"
    set ratio [expr {$simulated / $hand}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5 ? 1 : "ratio $ratio"}
} -result 1

test pedestal-by-hand-channel-only "half the channel charge alone falls short of the simulated pedestal by more than 2" -body {
    set vcm $sampler::params::vcm
    set width [dict get $sampler::params::s2 w]
    set channel [expr {[pedestal_figure cgg_f $vcm] - [pedestal_figure cg_off_f $vcm]}]
    set charge [expr {$channel * $width * (1.08 - $vcm - [pedestal_figure vt_v $vcm]) / 2.0}]
    set alone [expr {$charge / ([prim::caparray::cap_fF $sampler::params::hold] * 1e-15) * 1e3}]
    expr {$alone < abs([pedestal_by_hand 1.08]) / 2 ? 1 : $alone}
} -result 1
