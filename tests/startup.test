source [file join $::root tests bench.tcl]
source [file join $::root benches wrdata.tcl]

set ::startup_dir [file join $::scratch startup]
set ::startup_period 40e-9
set ::startup_supply 100e-9

# time of reading K, from 1: 1 ns before the falling clk edge of cycle K
proc startup_time {k} { expr {($k - 0.5) * $::startup_period - 1e-9} }

# READINGS readings of an exponential approach to VFINAL with time constant TAU from the supply's end, and a
# line from 0 to VFINAL / 2 before it
proc startup_exponential {readings tau {vfinal 1.09}} {
    set out {}
    for {set k 1} {$k <= $readings} {incr k} {
        set t [startup_time $k]
        if {$t <= $::startup_supply} {
            lappend out [expr {$vfinal / 2 * $t / $::startup_supply}]
        } else {
            lappend out [expr {$vfinal * (1 - exp(-($t - $::startup_supply) / $tau))}]
        }
    }
    return $out
}

# three readings on the ramp, then VFINAL from the first reading after it until reading READINGS
proc startup_step {readings {vfinal 1.09}} {
    set out [list -0.04 [expr {0.2 * $vfinal}] [expr {0.8 * $vfinal}]]
    while {[llength $out] < $readings} { lappend out $vfinal }
    return $out
}

# READINGS readings settled at VFINAL whose last five move by SLOPE a cycle, ending at VFINAL
proc startup_drift {readings slope {vfinal 1.09}} {
    set out {}
    for {set k 1} {$k <= $readings} {incr k} {
        lappend out [expr {$vfinal - $slope * min(4, $readings - $k)}]
    }
    return [lreplace $out 0 2 {*}[startup_step 3 $vfinal]]
}

# Writes startup.txt from the two sides' readings into a scratch folder NAME and returns the folder.
proc startup_write {name plus minus {supply {}} {header {time_s gate_p_v gate_n_v supply_s}}} {
    if {$supply eq ""} { set supply $::startup_supply }
    set text ""
    foreach column $header { append text [format " %-16s" $column] }
    append text \n
    set k 0
    foreach p $plus n $minus {
        incr k
        append text [format "  %.8e  %.8e  %.8e  %.8e\n" [startup_time $k] $p $n $supply]
    }
    set dir [file join $::startup_dir $name]
    file mkdir $dir
    set fh [open [file join $dir startup.txt] w]; puts -nonewline $fh $text; close $fh
    return $dir
}

# a folder whose startup.txt is a settled case's with one edit to its lines
proc startup_edited {name edit} {
    set dir [startup_write $name [startup_step 10] [startup_step 10]]
    set path [file join $dir startup.txt]
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set lines [apply [list lines $edit] $lines]
    set fh [open $path w]; puts -nonewline $fh [join $lines \n]; close $fh
    return $dir
}

# exit status, stdout and stderr of the script on DIR
proc startup_run {dir {unset {}}} {
    set environment [list SIGNOFF_DIR=$dir SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27]
    set environment [lmap item $environment { if {[lindex [split $item =] 0] in $unset} continue; set item }]
    set unsets [concat {*}[lmap name $unset { list -u $name }]]
    file mkdir $::startup_dir
    set errors [file join $::startup_dir [file tail $dir].err]
    set status 0
    if {[catch {exec env {*}$unsets {*}$environment tclsh [file join $::root benches startup.tcl] 2> $errors} \
            out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "startup.tcl did not run: $out" }
        set status [lindex $code 2]
    }
    set fh [open $errors]; set message [read $fh]; close $fh
    return [list $status $out $message]
}

# the printed t_boot_ns; the run must succeed and print only that line
proc startup_boot {dir} {
    lassign [startup_run $dir] status out message
    if {$status != 0} { error "startup.tcl exited $status: $message" }
    if {![regexp {^t_boot_ns = (\S+)$} [string trim $out] -> value] || ![string is double -strict $value]} {
        error "startup.tcl printed '$out'"
    }
    return $value
}

proc startup_fails {dir pattern {unset {}}} {
    lassign [startup_run $dir $unset] status out message
    if {$status == 0} { return "exit status 0, printed: $out" }
    if {![string match $pattern $message]} { return "exit status $status with another message: $message" }
    return 1
}


# t_boot
# Reading k lies at 40 k - 21 ns and the supply settles at 100 ns. With tau = 100 ns from there, the last reading,
# k = 30 at 1179 ns, is 1.09 (1 - e^-10.79), and a reading lies within 1 % of it where
# e^(-(t - 100 ns) / tau) <= 0.01 + 0.99 e^-10.79, t >= 560.31 ns. k = 15 at 579 ns is the first inside
# (e^-4.79 = 0.0083), k = 14 at 539 ns lies outside (e^-4.39 = 0.0124), so t_boot runs from the supply's end to
# the rising edge of cycle 15 at 560 ns, 460 ns.
test startup-exponential {an exponential approach with tau = 100 ns prints t_boot_ns = 460.000} -body {
    set readings [startup_exponential 30 100e-9]
    startup_boot [startup_write exponential $readings $readings]
} -result 460.000

# With tau = 60 ns the band holds from t >= 100 + 60 ln 100 = 376.3 ns: k = 10 at 379 ns (e^-4.65 = 0.0096) is the
# first inside, k = 9 at 339 ns lies outside (e^-3.98 = 0.0186). Cycle 10 starts at 360 ns.
test startup-exponential-fast {an exponential approach with tau = 60 ns prints t_boot_ns = 260.000} -body {
    set readings [startup_exponential 30 60e-9]
    startup_boot [startup_write exponential_fast $readings $readings]
} -result 260.000

test startup-slower-p {tau = 100 ns on the p side and 60 ns on the n side prints the p side's 460} -body {
    startup_boot [startup_write slower_p [startup_exponential 30 100e-9] [startup_exponential 30 60e-9]]
} -result 460.000

test startup-slower-n {tau = 60 ns on the p side and 100 ns on the n side prints the n side's 460} -body {
    startup_boot [startup_write slower_n [startup_exponential 30 60e-9] [startup_exponential 30 100e-9]]
} -result 460.000

test startup-step {a gate settled from reading 4 at 139 ns, the first after the supply, prints 20} -body {
    startup_boot [startup_write step [startup_step 10] [startup_step 10]]
} -result 20.000

# the supply's end
test startup-settled-on-ramp {readings at their final value from reading 1 still count from the first cycle
    after the supply settles, 20} -body {
    set readings [lrepeat 10 1.09]
    startup_boot [startup_write settled_on_ramp $readings $readings]
} -result 20.000

test startup-supply-later {the supply settling at 140 ns, after reading 4, moves t_boot to the rising edge at 160,
    20 ns after it} -body {
    startup_boot [startup_write supply_later [startup_step 10] [startup_step 10] 140e-9]
} -result 20.000

test startup-supply-within-cycle {the supply settling at 130 ns, in cycle 4, with reading 4 settled prints 0} -body {
    startup_boot [startup_write supply_within_cycle [startup_step 10] [startup_step 10] 130e-9]
} -result 0.000

test startup-supply-within-cycle-out {the same with reading 4 1.02 % under the last prints 160 - 130 = 30} -body {
    set readings [lreplace [startup_step 10] 3 3 [expr {1.09 * (1 - 0.0102)}]]
    startup_boot [startup_write supply_within_cycle_out $readings $readings 130e-9]
} -result 30.000

# the band's edge at the first reading after the supply
test startup-first-below-out {reading 4, 1.01 % under the last, moves t_boot to cycle 5, 60} -body {
    set readings [lreplace [startup_step 10] 3 3 [expr {1.09 * (1 - 0.0101)}]]
    startup_boot [startup_write first_below_out $readings [startup_step 10]]
} -result 60.000

test startup-first-below-in {reading 4, 0.99 % under the last, leaves t_boot at 20} -body {
    set readings [lreplace [startup_step 10] 3 3 [expr {1.09 * (1 - 0.0099)}]]
    startup_boot [startup_write first_below_in $readings [startup_step 10]]
} -result 20.000

test startup-first-above-out {reading 4, 1.01 % over the last, moves t_boot to cycle 5, 60} -body {
    set readings [lreplace [startup_step 10] 3 3 [expr {1.09 * (1 + 0.0101)}]]
    startup_boot [startup_write first_above_out [startup_step 10] $readings]
} -result 60.000

test startup-first-above-in {reading 4, 0.99 % over the last, leaves t_boot at 20} -body {
    set readings [lreplace [startup_step 10] 3 3 [expr {1.09 * (1 + 0.0099)}]]
    startup_boot [startup_write first_above_in [startup_step 10] $readings]
} -result 20.000

# A reading 1.02 % off the last, after the band was first entered, moves t_boot past it; 0.98 % does not.
test startup-excursion-below {reading 20 at 779 ns, 1.02 % under the last, puts t_boot at 800 - 100 = 700} -body {
    set readings [lreplace [startup_step 30] 19 19 [expr {1.09 * (1 - 0.0102)}]]
    startup_boot [startup_write excursion_below [startup_step 30] $readings]
} -result 700.000

test startup-excursion-above {reading 20 at 779 ns, 1.02 % over the last, puts t_boot at 700} -body {
    set readings [lreplace [startup_step 30] 19 19 [expr {1.09 * (1 + 0.0102)}]]
    startup_boot [startup_write excursion_above $readings [startup_step 30]]
} -result 700.000

test startup-excursion-inside {reading 20 at 779 ns, 0.98 % under the last, leaves t_boot at 20} -body {
    set readings [lreplace [startup_step 30] 19 19 [expr {1.09 * (1 - 0.0098)}]]
    startup_boot [startup_write excursion_inside [startup_step 30] $readings]
} -result 20.000

test startup-excursion-inside-above {reading 20 at 779 ns, 0.98 % over the last, leaves t_boot at 20} -body {
    set readings [lreplace [startup_step 30] 19 19 [expr {1.09 * (1 + 0.0098)}]]
    startup_boot [startup_write excursion_inside_above $readings [startup_step 30]]
} -result 20.000

test startup-excursion-two {excursions at readings 10 and 20 put t_boot after the later, at 700} -body {
    set readings [lreplace [startup_step 30] 9 9 [expr {1.09 * 0.95}]]
    set readings [lreplace $readings 19 19 [expr {1.09 * 0.98}]]
    startup_boot [startup_write excursion_two $readings [startup_step 30]]
} -result 700.000

# too few readings
test startup-five-after-supply {8 readings, 5 of them after the supply settles at 100 ns, print t_boot_ns = 20} -body {
    startup_boot [startup_write five_after [startup_step 8] [startup_step 8]]
} -result 20.000

test startup-four-after-supply {7 readings, 4 of them after the supply settles, fail} -body {
    startup_fails [startup_write four_after [startup_step 7] [startup_step 7]] \
        "*4 readings after the supply settles, fewer than 5*"
} -result 1

test startup-four-after-late-supply {10 readings with the supply settling at 220 ns, 4 of them after it, fail} -body {
    startup_fails [startup_write four_after_late [startup_step 10] [startup_step 10] 220e-9] \
        "*4 readings after the supply settles, fewer than 5*"
} -result 1

# unsettled end
test startup-unsettled-cut {the tau = 100 ns approach cut at reading 15, 579 ns, fails} -body {
    set readings [startup_exponential 15 100e-9]
    startup_fails [startup_write unsettled_cut $readings $readings] "*side p has not settled*"
} -result 1

# Its last two readings differ by 0.12 %, so a rule on those two alone would print a figure, and a wrong one:
# 420 ns against the 460 ns of the whole approach.
test startup-unsettled-late {the tau = 100 ns approach cut at reading 18, 699 ns, fails} -body {
    set readings [startup_exponential 18 100e-9]
    startup_fails [startup_write unsettled_late $readings $readings] "*side p has not settled*"
} -result 1

# A drift with tau = 4 us cut at reading 393, 15.7 us, still lies 2 % under its final value. Its last five
# readings span only 0.08 %, inside the tail band, but they rise by 0.021 % of the last a cycle, 8.2 % over the 390
# cycles after the supply settles.
test startup-unsettled-slow {a tau = 4 us drift cut 2 % short of its final value fails} -body {
    set readings [startup_exponential 393 4e-6]
    startup_fails [startup_write unsettled_slow $readings $readings] "*side p has not settled*move*"
} -result 1

test startup-unsettled-n {the n side alone cut while settling fails} -body {
    startup_fails [startup_write unsettled_n [startup_step 15] [startup_exponential 15 100e-9]] \
        "*side n has not settled*"
} -result 1

# The last 5 readings must lie within 0.1 % of the last.
test startup-tail-over {reading 6 of 10, 0.11 % under the last, fails} -body {
    set readings [lreplace [startup_step 10] 5 5 [expr {1.09 * (1 - 0.0011)}]]
    startup_fails [startup_write tail_over $readings [startup_step 10]] "*side p has not settled*"
} -result 1

test startup-tail-under {reading 6 of 10, 0.09 % under the last, prints t_boot_ns = 20} -body {
    set readings [lreplace [startup_step 10] 5 5 [expr {1.09 * (1 - 0.0009)}]]
    startup_boot [startup_write tail_under $readings [startup_step 10]]
} -result 20.000

test startup-tail-before {reading 5 of 10, outside the last 5, 0.5 % under the last, prints 20} -body {
    set readings [lreplace [startup_step 10] 4 4 [expr {1.09 * (1 - 0.005)}]]
    startup_boot [startup_write tail_before $readings [startup_step 10]]
} -result 20.000

# With 60 readings, 57 after the supply settles, the slope of the last five may reach 1 % of the last over 57
# cycles, 1.09 x 0.01 / 57 = 191.2 uV a cycle. Those five then span 0.07 %, inside the tail band.
set ::startup_slope_limit [expr {1.09 * 0.01 / 57}]

test startup-rising-over {the last five readings rising 1.01 times the limit a cycle fail} -body {
    set readings [startup_drift 60 [expr {1.01 * $::startup_slope_limit}]]
    startup_fails [startup_write rising_over $readings [startup_step 60]] "*side p has not settled*move*"
} -result 1

test startup-rising-under {the last five readings rising 0.99 times the limit a cycle print t_boot_ns = 20} -body {
    set readings [startup_drift 60 [expr {0.99 * $::startup_slope_limit}]]
    startup_boot [startup_write rising_under $readings [startup_step 60]]
} -result 20.000

test startup-falling-over {the last five readings falling 1.01 times the limit a cycle fail} -body {
    set readings [startup_drift 60 [expr {-1.01 * $::startup_slope_limit}]]
    startup_fails [startup_write falling_over [startup_step 60] $readings] "*side n has not settled*move*"
} -result 1

test startup-falling-under {the last five readings falling 0.99 times the limit a cycle print t_boot_ns = 20} -body {
    set readings [startup_drift 60 [expr {-0.99 * $::startup_slope_limit}]]
    startup_boot [startup_write falling_under [startup_step 60] $readings]
} -result 20.000

# The bench's readings scatter by about 50 uV from cycle to cycle.
test startup-scatter {a 100 uV rise over the last five of 20 readings, at two levels, prints t_boot_ns = 20} -body {
    set readings [lreplace [startup_step 20] 15 19 1.08995 1.08995 1.09 1.09005 1.09005]
    startup_boot [startup_write scatter $readings $readings]
} -result 20.000

test startup-unboosted {a gate that stays at 0 V, 0.2 V under its input, fails} -body {
    set readings [lrepeat 10 -0.2]
    startup_fails [startup_write unboosted $readings $readings] "*last reading of side p is -2*not boosted*"
} -result 1

# missing and garbled input
test startup-missing-file {a run folder without startup.txt fails} -body {
    set dir [file join $::startup_dir empty]
    file mkdir $dir
    startup_fails $dir "*no *startup.txt*"
} -result 1

test startup-no-dir {SIGNOFF_DIR unset fails} -body {
    startup_fails [startup_write no_dir [startup_step 10] [startup_step 10]] "*SIGNOFF_DIR is not set*" SIGNOFF_DIR
} -result 1

test startup-header-only {a file with its header and no readings fails} -body {
    startup_fails [startup_edited header_only {lrange $lines 0 0}] "*holds no rows*"
} -result 1

test startup-missing-column {a file without the gate_n_v column fails} -body {
    startup_fails [startup_write missing_column [startup_step 10] [startup_step 10] {} \
        {time_s gate_p_v gate_m_v supply_s}] "*no column gate_n_v*"
} -result 1

test startup-missing-supply {a file without the supply_s column fails} -body {
    startup_fails [startup_write missing_supply [startup_step 10] [startup_step 10] {} \
        {time_s gate_p_v gate_n_v ramp_s}] "*no column supply_s*"
} -result 1

test startup-supply-differs {a supply time that differs on one row fails} -body {
    startup_fails [startup_edited supply_differs {lset lines 7 [lreplace [lindex $lines 7] 3 3 1.2e-07]; set lines}] \
        "*supply settles at 1.0*e-07 s on one row and at 1.2e-07 s on another*"
} -result 1

test startup-supply-negative {a negative supply time fails} -body {
    startup_fails [startup_write supply_negative [startup_step 10] [startup_step 10] -1e-9] \
        "*supply settles at -1.0*e-09 s, before the run starts*"
} -result 1

test startup-garbled-word {a word in a reading fails} -body {
    startup_fails [startup_edited garbled_word {lset lines 5 [string map {e+ x+} [lindex $lines 5]]; set lines}] \
        "*line 6 is garbled*"
} -result 1

test startup-garbled-nan {nan in a reading fails, though Tcl reads it as a number} -body {
    startup_fails [startup_edited garbled_nan {lset lines 7 [lreplace [lindex $lines 7] 2 2 nan]; set lines}] \
        "*line 8 is garbled*"
} -result 1

test startup-garbled-number {a malformed number fails} -body {
    startup_fails [startup_edited garbled_number {lset lines 4 [lreplace [lindex $lines 4] 1 1 1.2.3e+00]; set lines}] \
        "*'1.2.3e+00' is not a number*"
} -result 1

test startup-garbled-octal {an integer with a leading zero, which Tcl would read as octal, fails} -body {
    startup_fails [startup_edited garbled_octal {lset lines 9 [lreplace [lindex $lines 9] 1 1 010]; set lines}] \
        "*line 10 is garbled*"
} -result 1

test startup-short-row {a last row cut short fails} -body {
    startup_fails [startup_edited short_row {lset lines end-1 [lrange [lindex $lines end-1] 0 2]; set lines}] \
        "*line 11 is garbled*"
} -result 1

test startup-lost-reading {a file with reading 4 left out fails} -body {
    startup_fails [startup_edited lost_reading {lreplace $lines 4 4}] "*reading 4 lies at 1.79*not at 1.39*"
} -result 1

test startup-shifted-reading {a reading 2 ps from its place fails} -body {
    startup_fails [startup_edited shifted_reading {lset lines 6 [lreplace [lindex $lines 6] 0 0 2.19002e-07]; set lines}] \
        "*reading 6 lies at 2.19002e-07 s*"
} -result 1

# the bench
# The precharge pfet (2.47 kohm) and the discharge nfet (1.27 kohm) in series charge the 118 fF boot capacitor
# with tau = 0.44 ns, so the capacitor is within 1 % of vdd a few ns into the hold phase that starts as the supply
# settles at 100 ns, and the first track phase after it, from 120 ns, reads the final value: t_boot = 20 ns. The
# final readings must match S1's boosted level in the static track case, a second simulation, within 2 mV.
test startup-bench-tt {the bench at tt 27 C 1.2 V prints t_boot_ns = 20.000, S1's gate-source voltage of the track
    bench and vstress_v under 1.95 V} -body {
    set dir [file join $::startup_dir bench-tt]
    set start [clock milliseconds]
    set figures [bench_run startup tt 27 1.2 $dir {} {} {vstress_v}]
    set boot [startup_boot $dir]
    set table [wrdata::read [file join $dir startup.txt] {time_s gate_p_v gate_n_v supply_s}]
    set track [track_boost tt 27 1.2 [file join $::startup_dir bench-tt-track]]
    set gaps {}
    foreach side {p n} {
        lappend gaps [expr {abs([lindex [dict get $table gate_${side}_v] end] - [dict get $track gate_${side}_v])}]
    }
    puts [format "startup-bench-tt: t_boot_ns = %s, gate_p_v %.5f against %.5f, vstress_v = %s, %.1f s" $boot \
        [lindex [dict get $table gate_p_v] end] [dict get $track gate_p_v] [dict get $figures vstress_v] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    list $boot [expr {[tcl::mathfunc::max {*}$gaps] < 2e-3}] [expr {[dict get $figures vstress_v] < 1.95}]
} -result {20.000 1 1}
