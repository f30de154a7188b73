source [file join $::root tests bench.tcl]

set ::startup_dir [file join $::scratch startup]
set ::startup_period 40e-9

# time of reading K, from 1: 1 ns before the rising clk edge at K periods
proc startup_time {k} { expr {$k * $::startup_period - 1e-9} }

# READINGS readings of an exponential approach to VFINAL with time constant TAU from t = 0
proc startup_exponential {readings tau {vfinal 1.2}} {
    set out {}
    for {set k 1} {$k <= $readings} {incr k} {
        lappend out [expr {$vfinal * (1 - exp(-[startup_time $k] / $tau))}]
    }
    return $out
}

# two readings on the ramp, then VFINAL until reading READINGS
proc startup_step {readings {vfinal 1.2}} {
    set out [list 0.0 [expr {0.75 * $vfinal}]]
    while {[llength $out] < $readings} { lappend out $vfinal }
    return $out
}

# Writes startup.txt from the two sides' readings into a scratch folder NAME and returns the folder.
proc startup_write {name plus minus {header {time_s boot_p_v boot_n_v}}} {
    set text ""
    foreach column $header { append text [format " %-16s" $column] }
    append text \n
    set k 0
    foreach p $plus n $minus {
        incr k
        append text [format "  %.8e  %.8e  %.8e\n" [startup_time $k] $p $n]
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
# Reading k lies at 40 k - 1 ns. With tau = 100 ns the last reading, k = 30 at 1199 ns, is 1.2 (1 - e^-11.99),
# and a reading lies within 1 % of it where e^(-t / tau) <= 0.01 + 0.99 e^-11.99, t >= 460.46 ns. k = 12 at
# 479 ns is the first inside (e^-4.79 = 0.0083), k = 11 at 439 ns lies outside (e^-4.39 = 0.0124), so t_boot is
# the rising edge after reading 12, at 480 ns.
test startup-exponential {an exponential approach with tau = 100 ns prints t_boot_ns = 480.000} -body {
    set readings [startup_exponential 30 100e-9]
    startup_boot [startup_write exponential $readings $readings]
} -result 480.000

# With tau = 60 ns the band holds from t >= 60 ln 100 = 276.3 ns: k = 7 at 279 ns (e^-4.65 = 0.0096) is the first
# inside, k = 6 at 239 ns lies outside (e^-3.98 = 0.0186).
test startup-exponential-fast {an exponential approach with tau = 60 ns prints t_boot_ns = 280.000} -body {
    set readings [startup_exponential 30 60e-9]
    startup_boot [startup_write exponential_fast $readings $readings]
} -result 280.000

test startup-slower-p {tau = 100 ns on the p side and 60 ns on the n side prints the p side's 480} -body {
    startup_boot [startup_write slower_p [startup_exponential 30 100e-9] [startup_exponential 30 60e-9]]
} -result 480.000

test startup-slower-n {tau = 60 ns on the p side and 100 ns on the n side prints the n side's 480} -body {
    startup_boot [startup_write slower_n [startup_exponential 30 60e-9] [startup_exponential 30 100e-9]]
} -result 480.000

test startup-step {a capacitor settled from reading 3 at 119 ns prints the edge after it, 120} -body {
    startup_boot [startup_write step [startup_step 10] [startup_step 10]]
} -result 120.000

# A reading 1.02 % off the last, after the band was first entered, moves t_boot past it; 0.98 % does not.
test startup-excursion-below {reading 20 at 799 ns, 1.02 % under the last, puts t_boot at 840} -body {
    set readings [lreplace [startup_step 30] 19 19 [expr {1.2 * (1 - 0.0102)}]]
    startup_boot [startup_write excursion_below [startup_step 30] $readings]
} -result 840.000

test startup-excursion-above {reading 20 at 799 ns, 1.02 % over the last, puts t_boot at 840} -body {
    set readings [lreplace [startup_step 30] 19 19 [expr {1.2 * (1 + 0.0102)}]]
    startup_boot [startup_write excursion_above $readings [startup_step 30]]
} -result 840.000

test startup-excursion-inside {reading 20 at 799 ns, 0.98 % under the last, leaves t_boot at 120} -body {
    set readings [lreplace [startup_step 30] 19 19 [expr {1.2 * (1 - 0.0098)}]]
    startup_boot [startup_write excursion_inside [startup_step 30] $readings]
} -result 120.000

test startup-excursion-two {excursions at readings 10 and 20 put t_boot after the later, at 840} -body {
    set readings [lreplace [startup_step 30] 9 9 [expr {1.2 * 0.95}]]
    set readings [lreplace $readings 19 19 [expr {1.2 * 0.98}]]
    startup_boot [startup_write excursion_two $readings [startup_step 30]]
} -result 840.000

# too few readings
test startup-five-after-ramp {7 readings, 5 of them after the ramp ends at 100 ns, print t_boot_ns = 120} -body {
    startup_boot [startup_write five_after [startup_step 7] [startup_step 7]]
} -result 120.000

test startup-four-after-ramp {6 readings, 4 of them after the ramp, fail} -body {
    startup_fails [startup_write four_after [startup_step 6] [startup_step 6]] "*4 readings after the ramp*fewer than 5*"
} -result 1

# unsettled end
test startup-unsettled-cut {the tau = 100 ns approach cut at reading 12, 479 ns, fails} -body {
    set readings [startup_exponential 12 100e-9]
    startup_fails [startup_write unsettled_cut $readings $readings] "*side p has not settled*"
} -result 1

# Its last two readings differ by 0.12 %, so a rule on those two alone would print a figure, and a wrong one:
# 440 ns against the 480 ns of the whole approach.
test startup-unsettled-late {the tau = 100 ns approach cut at reading 15, 599 ns, fails} -body {
    set readings [startup_exponential 15 100e-9]
    startup_fails [startup_write unsettled_late $readings $readings] "*side p has not settled*"
} -result 1

# A drift with tau = 4 us cut at reading 391, 15.6 us, still lies 2 % under its final value, but its last five
# readings span only 0.08 %, inside the tail rule, so a figure is printed for a capacitor that has not settled.
test startup-unsettled-slow {a tau = 4 us drift cut 2 % short of its final value fails} -body {
    set readings [startup_exponential 391 4e-6]
    startup_fails [startup_write unsettled_slow $readings $readings] "*has not settled*"
} -result 1

test startup-unsettled-n {the n side alone cut while settling fails} -body {
    startup_fails [startup_write unsettled_n [startup_step 15] [startup_exponential 15 100e-9]] \
        "*side n has not settled*"
} -result 1

# The last 5 readings must lie within 0.1 % of the last.
test startup-tail-over {reading 6 of 10, 0.11 % under the last, fails} -body {
    set readings [lreplace [startup_step 10] 5 5 [expr {1.2 * (1 - 0.0011)}]]
    startup_fails [startup_write tail_over $readings [startup_step 10]] "*side p has not settled*"
} -result 1

test startup-tail-under {reading 6 of 10, 0.09 % under the last, prints t_boot_ns = 120} -body {
    set readings [lreplace [startup_step 10] 5 5 [expr {1.2 * (1 - 0.0009)}]]
    startup_boot [startup_write tail_under $readings [startup_step 10]]
} -result 120.000

test startup-tail-before {reading 5 of 10, outside the last 5, 0.5 % under the last, prints 120} -body {
    set readings [lreplace [startup_step 10] 4 4 [expr {1.2 * (1 - 0.005)}]]
    startup_boot [startup_write tail_before $readings [startup_step 10]]
} -result 120.000

test startup-uncharged {a boot capacitor that stays at 0 V fails} -body {
    set readings [lrepeat 10 0.0]
    startup_fails [startup_write uncharged $readings $readings] "*last reading of side p is 0*not charged*"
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

test startup-missing-column {a file without the boot_n_v column fails} -body {
    startup_fails [startup_write missing_column [startup_step 10] [startup_step 10] {time_s boot_p_v boot_m_v}] \
        "*no column boot_n_v*"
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
    startup_fails [startup_edited short_row {lset lines end-1 [lrange [lindex $lines end-1] 0 1]; set lines}] \
        "*line 11 is garbled*"
} -result 1

test startup-lost-reading {a file with reading 4 left out fails} -body {
    startup_fails [startup_edited lost_reading {lreplace $lines 4 4}] "*reading 4 lies at 1.99*not at 1.59*"
} -result 1

test startup-shifted-reading {a reading 2 ps from its place fails} -body {
    startup_fails [startup_edited shifted_reading {lset lines 6 [lreplace [lindex $lines 6] 0 0 2.39002e-07]; set lines}] \
        "*reading 6 lies at 2.39002e-07 s*"
} -result 1

# the bench
test startup-bench-tt {the bench at tt 27 C 1.2 V prints t_boot_ns after the ramp and before the end of the run,
    and vstress_v under 1.95 V} -body {
    set dir [file join $::startup_dir bench-tt]
    set start [clock milliseconds]
    set figures [bench_run startup tt 27 1.2 $dir {} {} {vstress_v}]
    set boot [startup_boot $dir]
    set fh [open [file join $dir startup.txt]]; set lines [split [string trim [read $fh]] \n]; close $fh
    set end_ns [expr {([lindex $lines end 0] + 1e-9) * 1e9}]
    puts [format "startup-bench-tt: t_boot_ns = %s, vstress_v = %s, run end %.0f ns, %.1f s" $boot \
        [dict get $figures vstress_v] $end_ns [expr {([clock milliseconds] - $start) / 1000.0}]]
    list [expr {$boot > 100 && $boot < $end_ns}] [expr {[dict get $figures vstress_v] < 1.95}]
} -result {1 1}
