source [file join $::root tests bench.tcl]

set ::droop_dir [file join $::scratch droop]
file mkdir $::droop_dir

# the cross-check's point: of the five droop corners at 85 C, the one with the largest droop
set ::droop_process sf
set ::droop_temp 85
set ::droop_vdd 1.08

proc droop_bench_text {} {
    set fh [open [file join $::root benches droop.sp]]; set text [read $fh]; close $fh
    return $text
}

# the two read times of the bench, s, from its held_start and held_end measures
proc droop_read_times {text} {
    set out {}
    foreach name {held_start held_end} {
        if {![regexp -line "^meas tran $name find held at=(\\S+)\\s*$" $text -> at]} {
            error "droop: the bench has no measure of $name at a time"
        }
        if {![regexp {^([0-9.]+)n$} $at -> ns] || ![string is double -strict $ns]} {
            error "droop: the read time '$at' is not a number of ns"
        }
        lappend out [expr {$ns * 1e-9}]
    }
    if {[lindex $out 1] <= [lindex $out 0]} { error "droop: held_end is not read after held_start" }
    return $out
}

# the value of .param NAME in the bench
proc droop_param {text name} {
    if {![regexp -line "^\\.param .*\\m$name=(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "droop: the bench gives no number for $name"
    }
    return $value
}

# the bench at the cross-check's point, with both outputs read at the bench's read times
proc droop_run {name {overrides {}}} {
    set times [droop_read_times [droop_bench_text]]
    set extra ""
    foreach side {p n} {
        foreach tag {start end} at $times {
            append extra "meas tran out_${side}_$tag find v(vout$side) at=$at\n"
            append extra "echo \"out_${side}_${tag}_v = \$&out_${side}_$tag\"\n"
        }
    }
    set start [clock milliseconds]
    set figures [bench_run droop $::droop_process $::droop_temp $::droop_vdd [file join $::droop_dir $name] {} $extra \
        {droop_mv vstress_v out_p_start_v out_p_end_v out_n_start_v out_n_end_v} $overrides]
    puts [format "droop %s at %s %s C %s V (%s): droop_mv %s, vstress_v %s, %.1f s" $name $::droop_process \
        $::droop_temp $::droop_vdd [bench_options $overrides] [dict get $figures droop_mv] [dict get $figures vstress_v] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $figures
}

proc droop_bench {} {
    if {![info exists ::droop_bench]} { set ::droop_bench [droop_run bench] }
    return $::droop_bench
}

# cross-check against I_leak t / C

proc droop_within {ratio low high} {
    if {![string is double -strict $ratio]} { return "ratio '$ratio' is not a number" }
    if {$ratio >= $low && $ratio <= $high} { return 1 }
    return "ratio $ratio lies outside [format %.4f $low] to [format %.4f $high]"
}

test droop-within-ends {1/1.5 and 1.5 pass, 0.6666 and 1.5001 fail; 0.9 and 1.1 pass, 0.8999 and 1.1001 fail; a
    ratio that is no number fails} -body {
    set out {}
    foreach {ratio low high} [list [expr {1 / 1.5}] [expr {1 / 1.5}] 1.5 0.6666 [expr {1 / 1.5}] 1.5 \
            1.5 [expr {1 / 1.5}] 1.5 1.5001 [expr {1 / 1.5}] 1.5 0.9 0.9 1.1 0.8999 0.9 1.1 1.1 0.9 1.1 1.1001 0.9 1.1] {
        lappend out [expr {[droop_within $ratio $low $high] eq "1"}]
    }
    lappend out [expr {[droop_within nan 0.9 1.1] eq "1"}] [expr {[droop_within Inf 0.9 1.1] eq "1"}]
} -result {1 0 1 0 1 0 1 0 0 0}


# Droop by hand, mV: the leakage each forcing source carries over its node's capacitance, over the bench's
# window. C_H is the caparray's figure; each node's parasitics are its ac capacitance less that of a lone
# pair of holding capacitors in the same deck.
proc droop_hand {leak window_s} {
    set c_hold [expr {[prim::caparray::cap_fF $::sampler::params::hold] * 1e-15}]
    set c_ref [dict get $leak cap_ref_f]
    set out [dict create c_hold_f $c_hold c_ref_f $c_ref]
    set slope 0.0
    foreach side {p n} sign {1 -1} {
        set c [expr {$c_hold + [dict get $leak cap_${side}_f] - $c_ref}]
        if {$c <= 0} { error "droop: the capacitance on vout$side is $c F" }
        set i [dict get $leak leak_${side}_a]
        dict set out c_${side}_f $c
        dict set out i_${side}_a $i
        set slope [expr {$slope + $sign * $i / $c}]
    }
    dict set out droop_mv [expr {abs($slope) * $window_s * 1e3}]
    return $out
}

proc droop_leak {} {
    if {![info exists ::droop_leak]} {
        set text [droop_bench_text]
        set bench [droop_bench]
        set params [list vdd $::droop_vdd vcm [droop_param $text vcm] amplitude [droop_param $text amplitude] \
            heldp [dict get $bench out_p_start_v] heldn [dict get $bench out_n_start_v]]
        set ::droop_leak [sizing::spice::simulate [case_deck droop_leak.sp $::droop_process $::droop_temp $params] [file join $::droop_dir leak] \
            droop_leak {leak_p_a leak_n_a top_p_v top_n_v cap_ref_f cap_p_f cap_n_f}]
    }
    return $::droop_leak
}

test droop-leak-hold-state {in the operating point both top plates sit within 1 mV of vcm, as S3 holds them} -body {
    set leak [droop_leak]
    set vcm [droop_param [droop_bench_text] vcm]
    lmap side {p n} { expr {abs([dict get $leak top_${side}_v] - $vcm) < 1e-3} }
} -result {1 1}

test droop-crosscheck {droop_mv of the bench at sf 85 C 1.08 V within a factor of 1.5 either way of I_leak t / C
    by hand, the leakage read from the sources that force the held outputs} -body {
    lassign [droop_read_times [droop_bench_text]] start end
    set hand [droop_hand [droop_leak] [expr {$end - $start}]]
    set bench [dict get [droop_bench] droop_mv]
    set ratio [expr {$bench / [dict get $hand droop_mv]}]
    puts [format "droop-crosscheck: i_p %.4g A, i_n %.4g A, C_H %.4g F (ac %.4g F), C_p %.4g F, C_n %.4g F,\
        by hand %.4g mV, bench %s mV, ratio %.4f" [dict get $hand i_p_a] [dict get $hand i_n_a] \
        [dict get $hand c_hold_f] [dict get $hand c_ref_f] [dict get $hand c_p_f] [dict get $hand c_n_f] \
        [dict get $hand droop_mv] $bench $ratio]
    droop_within $ratio [expr {1 / 1.5}] 1.5
} -result 1

test droop-hand-sign {the hand droop adds a rise on voutp and a fall on voutn, and nets equal slopes to zero} -body {
    set c [expr {[prim::caparray::cap_fF $::sampler::params::hold] * 1e-15}]
    set base [dict create cap_ref_f 5e-15 cap_p_f 5e-15 cap_n_f 5e-15]
    set apart [droop_hand [dict merge $base {leak_p_a 3e-12 leak_n_a -1e-12}] 20e-9]
    set same [droop_hand [dict merge $base {leak_p_a 3e-12 leak_n_a 3e-12}] 20e-9]
    list [format %.6g [expr {[dict get $apart droop_mv] / (4e-12 / $c * 20e-9 * 1e3)}]] [dict get $same droop_mv]
} -result {1 0.0}

# Leakage, not the solver's tolerance, is measured if a tenfold tighter reltol moves the droop by under a tenth.
test droop-reltol {droop_mv at reltol 1e-5 lies within 10 % of droop_mv at the options' reltol} -body {
    set loose [dict get [droop_bench] droop_mv]
    set tight [dict get [droop_run reltol {reltol 1e-5}] droop_mv]
    puts "droop-reltol: $loose mV, $tight mV at reltol 1e-5"
    if {$loose <= 0} { return "droop $loose mV at the options' reltol" }
    droop_within [expr {$tight / $loose}] 0.9 1.1
} -result 1


# reading of the held outputs

# the bench's control block, less its stress probes, which need the sampler
proc droop_reading_lines {text} {
    set text [stress::strip $text]
    set start [string first "\n.control\n" $text]
    set end [string first "\n.endc" $text]
    if {$start < 0 || $end < $start} { error "droop: the bench has no .control block" }
    set lines [split [string range $text [expr {$start + 1}] [expr {$end - 1}]] \n]
    if {![llength [lsearch -all -regexp $lines {^tran }]]} { error "droop: the bench's control block runs no tran" }
    if {![llength [lsearch -all -regexp $lines {^echo "droop_mv = }]]} { error "droop: the bench prints no droop_mv" }
    return [join $lines \n]
}

# Runs the bench's control lines on voutp and voutn as straight lines from 140 ns to the end of the run, voutp
# moving by RISE_P and voutn by RISE_N over the window, plus STEPS, each {node start_s size_v} a 10 ps step.
proc droop_reading {name rise_p rise_n {steps {}} {text {}}} {
    if {$text eq ""} { set text [droop_bench_text] }
    lassign [droop_read_times $text] t0 t1
    set window [expr {$t1 - $t0}]
    set times [list 140e-9 167e-9]
    foreach step $steps { lappend times [lindex $step 1] [expr {[lindex $step 1] + 10e-12}] }
    set times [lsort -real -unique [lmap t $times { format %.6e $t }]]

    set deck "droop reading, $name\n"
    foreach side {p n} base {0.0723 0.3425} rise [list $rise_p $rise_n] {
        set points [list 0 $base]
        foreach t $times {
            set v [expr {$base + $rise * ($t - 140e-9) / $window}]
            foreach step $steps {
                lassign $step node at size
                # The times are rounded, so a point carries a step from half-way through it.
                if {$node eq "vout$side" && $t > $at + 5e-12} { set v [expr {$v + $size}] }
            }
            lappend points $t [format %.9f $v]
        }
        append deck "v$side vout$side 0 pwl([join $points])\n"
    }
    append deck [droop_reading_lines $text] "\n.endc\n.end\n"
    return [dict get [sizing::spice::simulate $deck [file join $::droop_dir reading] $name {droop_mv}] droop_mv]
}

test droop-reading-row {a droop of 0.99 mV reads under 1 mV and one of 1.01 mV over it} -body {
    set under [droop_reading under 0.99e-3 0.0]
    set over [droop_reading over 1.01e-3 0.0]
    list [expr {abs($under - 0.99) < 1e-4 && $under < 1}] [expr {abs($over - 1.01) < 1e-4 && $over > 1}]
} -result {1 1}

test droop-reading-sign {a rise and a fall of 0.5 mV in voutp - voutn, made by either output, print the same
    positive figure} -body {
    set figures [list [droop_reading p_up 0.5e-3 0.0] [droop_reading p_down -0.5e-3 0.0] \
        [droop_reading n_up 0.0 0.5e-3] [droop_reading n_down 0.0 -0.5e-3]]
    list [llength [lsort -unique $figures]] [expr {abs([lindex $figures 0] - 0.5) < 1e-4}]
} -result {1 1}

test droop-reading-unequal {outputs moving the same way by 0.3 and 0.8 mV read 0.5 mV in both orders} -body {
    list [droop_reading p_more 0.8e-3 0.3e-3] [droop_reading n_more 0.3e-3 0.8e-3]
} -result {0.5 0.5}

test droop-reading-window {a 2 mV step ending 25 ps before the window or starting 15 ps after it is not read, one
    15 ps inside either end is} -body {
    lassign [droop_read_times [droop_bench_text]] t0 t1
    set out {}
    foreach at [list [expr {$t0 - 35e-12}] [expr {$t0 + 5e-12}] [expr {$t1 - 25e-12}] [expr {$t1 + 15e-12}]] {
        lappend out [droop_reading step 0.0 0.0 [list [list voutp $at 2e-3]]]
    }
    set out
} -result {0 2 2 0}

test droop-reading-garbled {a bench without its control block, without droop_mv, without a read time, with a read
    time not in ns, with its reads in the wrong order or without vcm fails, as does an output that is missing} -body {
    set text [droop_bench_text]
    set nodroop [string map {{echo "droop_mv = $&droop_mv"} {echo "held_mv = $&droop_mv"}} $text]
    set notime [string map {{find held at=166.025n} {find held when held=0}} $text]
    set micro [string map {at=166.025n at=0.166025u} $text]
    set swapped [string map {at=146.025n at=166.025n at=166.025n at=146.025n} $text]
    set noblock [string map {.control * .endc *} $text]
    list [refuses {droop_reading_lines $noblock} "*no .control block*"] \
        [refuses {droop_reading_lines $nodroop} "*prints no droop_mv*"] \
        [refuses {droop_read_times $notime} "*no measure of held_end*"] \
        [refuses {droop_read_times $micro} "*not a number of ns*"] \
        [refuses {droop_read_times $swapped} "*not read after held_start*"] \
        [refuses {droop_param [string map {vcm= vcommon=} $text] vcm} "*no number for vcm*"] \
        [refuses {droop_reading missing 0.0 0.0 {} [string map {v(voutn) v(voutm)} $text]} "spice:*"]
} -result {1 1 1 1 1 1 1}
