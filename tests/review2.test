proc run_case {deck {subst {}}} {
    set fh [open [file join $::root tests cases $deck]]; set text [read $fh]; close $fh
    set text [string map $subst $text]
    set f [file join $::scratch [file rootname $deck]-[llength $subst].sp]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    set rc [catch {exec env OMP_NUM_THREADS=1 ngspice -b $f 2>@1} out]
    set vals {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> k v] && [string is double -strict $v]} { dict set vals $k $v }
    }
    if {[regexp -line {^Error.*$} $out err]} { error "ngspice error in $deck: $err" }
    return $vals
}

proc near {x want tol} { expr {abs($x - $want) <= $tol * abs($want) ? 1 : "got $x, want $want"} }

test review2-case1-gain-halved {60 fF from each output to vss halves the held gain: -C_H/(C_H+C_P) = -0.5} -body {
    near [dict get [run_case review2_held_gain.sp] held_gain] -0.5 0.01
} -result 1

test review2-case1-gain-without-parasitic {with no parasitic the held gain is -1 (the sign the ports promise)} -body {
    near [dict get [run_case review2_held_gain.sp {cp=60f cp=0}] held_gain] -1.0 0.01
} -result 1

test review2-case2-read-at-5ns {with S3's time constant at 3 ns the sample read 5 ns into hold is 19 % short} -body {
    set v [run_case review2_settling.sp]
    set final [expr {-0.3 * 0.5}]
    list [near [dict get $v vout_5ns_v] [expr {$final * (1 - exp(-5.0 / 3.0))}] 0.01] \
         [near [dict get $v vout_19ns_v] [expr {$final * (1 - exp(-19.0 / 3.0))}] 0.01]
} -result {1 1}

test review2-run-case-garbled {a deck that ngspice cannot read fails with ngspice's error} -body {
    refuses {run_case review2_held_gain.sp {.tran .trann}} "ngspice error in review2_held_gain.sp*"
} -result 1
