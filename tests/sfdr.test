source [file join $::root sizing load.tcl]
sizing::model::load [file join $::root tests cases devices.txt]

set ::sfdr_dir [file join $::scratch sfdr]
set ::sfdr_period 40e-9
set ::sfdr_fin [expr {113.0 / 64 / $::sfdr_period}]
set ::sfdr_vdd 1.2
set ::sfdr_pi [expr {acos(-1)}]
# gate slope near the turn-off, V/s
set ::sfdr_slope 5e9

# held differential output in hold: points {time into hold, value}, where a value is track (the output at the
# falling edge), early, late or junk (a tone with no power in the fundamental's bin)
set ::sfdr_shape {0 track 2e-9 early 10e-9 early 12e-9 late 19.95e-9 late}

# in an order of our own, with one column the script ignores
set ::sfdr_columns {time vcm s2n_gate clk voutn vinp i(vdd) tn s1p_gate voutp s2p_gate vinn tp s1n_gate}

proc sfdr_vin {t} {
    return [expr {0.3 * sin(2 * $::sfdr_pi * $::sfdr_fin * $t + 0.3)}]
}

# falling edge of cycle K, as written in the file
proc sfdr_edge {k} {
    return [format %.8e [expr {($k + 0.5) * $::sfdr_period}]]
}

# the differential input at the 64 measured sampling instants
proc sfdr_inputs {} {
    set out {}
    for {set k 4} {$k < 68} {incr k} { lappend out [sfdr_vin [sfdr_edge $k]] }
    return $out
}

# a real tone of AMPLITUDE in BIN over the 64 samples
proc sfdr_tone {amplitude bin {phase 1.1}} {
    set out {}
    for {set m 0} {$m < 64} {incr m} {
        lappend out [expr {$amplitude * sin(2 * $::sfdr_pi * $bin * $m / 64.0 + $phase)}]
    }
    return $out
}

proc sfdr_add {a b} { lmap x $a y $b { expr {$x + $y} } }

# the held output -vin with a spur SPUR_DB under it in BIN
proc sfdr_held {spur_db {bin 7}} {
    set held [lmap x [sfdr_inputs] { expr {-$x} }]
    return [sfdr_add $held [sfdr_tone [expr {0.3 * pow(10, -$spur_db / 20.0)}] $bin]]
}

proc sfdr_vt {process temp vsb width} {
    set vsb [expr {min(0.6, max(0.0, $vsb))}]
    foreach t0 {-40 27} t1 {27 85} { if {$temp <= $t1} break }
    set v0 [sizing::model::vt $process n15 $t0 $vsb $width]
    set v1 [sizing::model::vt $process n15 $t1 $vsb $width]
    return [expr {$v0 + ($v1 - $v0) * ($temp - $t0) / double($t1 - $t0)}]
}

proc sfdr_width {params} { expr {double([dict get $params w]) / [dict get $params nf]} }

proc sfdr_interpolate {points h} {
    foreach {h0 v0} [lrange $points 0 end-2] {h1 v1} [lrange $points 2 end] {
        if {$h <= $h1} { return [expr {$v0 + ($v1 - $v0) * ($h - $h0) / ($h1 - $h0)}] }
    }
    return [lindex $points end]
}

# Writes sfdr.txt into a scratch folder NAME and returns the folder. Options:
#   cycles, end_s      falling edges of clk, and the end of the data (default a little after the last hold)
#   early, late        the 64 held samples of each read (default -vin)
#   shape              the held output's points in hold
#   delays             per gate, the turn-off time after the falling edge, s
#   overrides          {cycle gate delay ...}
#   floors             per gate, the overdrive the gate settles at in hold (default: the gate falls to 0 V)
#   highs              per gate, the gate in track
#   temp, process      the corner the thresholds are read at
#   drop               columns left out
#   fin_hz             the input frequency written to sfdr_fin.txt, as the deck prints it
proc sfdr_write {name args} {
    set o [dict merge {cycles 68 end_s "" early "" late "" delays {s1p 350e-12 s2p 200e-12 s1n 350e-12
        s2n 200e-12} overrides {} floors {} highs {s1p 1.7 s1n 1.7 s2p 1.2 s2n 1.2} temp 27 process tt drop {}} \
        [list shape $::sfdr_shape fin_hz $::sfdr_fin] $args]
    set period $::sfdr_period
    set cycles [dict get $o cycles]
    set end_s [dict get $o end_s]
    if {$end_s eq ""} { set end_s [expr {$cycles * $period + 2e-9}] }
    set vcm $::sampler::params::vcm
    set widths [list s1p [sfdr_width $::sampler::params::s1] s1n [sfdr_width $::sampler::params::s1] \
        s2p [sfdr_width $::sampler::params::s2] s2n [sfdr_width $::sampler::params::s2]]
    set junk [sfdr_tone 0.05 9 0.4]

    # row times
    set times [list 0.0 $end_s]
    for {set k 0} {$k <= $cycles} {incr k} {
        set start [expr {$k * $period}]
        lappend times [expr {$start + 50e-12}] [expr {$start + 2e-9}]
        if {$k == $cycles} break
        for {set j 1} {$j < 40} {incr j} { lappend times [expr {$start + $j * 0.5e-9}] }
        set edge [sfdr_edge $k]
        lappend times [expr {$edge - 50e-12}] $edge [expr {$edge + 50e-12}]
        foreach {h value} [dict get $o shape] { lappend times [expr {$edge + $h}] }
        foreach {gate delay} [dict get $o delays] {
            foreach {cycle g d} [dict get $o overrides] { if {$cycle == $k && $g eq $gate} { set delay $d } }
            lappend times [expr {$edge + $delay - 5e-12}] [expr {$edge + $delay + 5e-12}]
        }
    }
    set rows {}
    foreach t $times {
        if {$t <= $end_s} { lappend rows [format %.8e $t] }
    }
    set rows [lsort -real -unique $rows]

    set keep [lmap c $::sfdr_columns { if {$c in [dict get $o drop]} continue; set c }]
    set text ""
    foreach c $keep { append text [format " %-16s" $c] }
    append text \n
    foreach t $rows {
        set k [expr {int(floor($t / $period))}]
        set phase [expr {$t - $k * $period}]
        set hold [expr {$k < $cycles && $phase > $period / 2}]

        # clock
        if {$k == 0 && $phase < $period / 4} {
            set clk $::sfdr_vdd
        } elseif {$phase < 50e-12} {
            set clk [expr {$::sfdr_vdd * (0.5 + $phase / 100e-12)}]
        } elseif {abs($phase - $period / 2) < 50e-12} {
            set clk [expr {$::sfdr_vdd * (0.5 - ($phase - $period / 2) / 100e-12)}]
        } elseif {$phase > $period - 50e-12} {
            set clk [expr {$::sfdr_vdd * (0.5 - ($period - $phase) / 100e-12)}]
        } else {
            set clk [expr {$phase < $period / 2 ? $::sfdr_vdd : 0.0}]
        }

        set v(vcm) $vcm
        set v(i(vdd)) -1e-6
        set v(clk) $clk
        set vin [sfdr_vin $t]
        set v(vinp) [expr {$vcm + $vin / 2}]
        set v(vinn) [expr {$vcm - $vin / 2}]
        foreach gate {s1p s1n s2p s2n} { set v(${gate}_gate) [dict get $o highs $gate] }
        if {!$hold} {
            set v(tp) $v(vinp)
            set v(tn) $v(vinn)
            set vout [expr {-$vin}]
        } else {
            set edge [sfdr_edge $k]
            set h [expr {$t - $edge}]
            set held [sfdr_vin $edge]
            set v(tp) [expr {$vcm + $held / 2}]
            set v(tn) [expr {$vcm - $held / 2}]
            set m [expr {$k - 4}]
            set values [list track [expr {-$held}] junk [expr {$m >= 0 && $m < 64 ? [lindex $junk $m] : 0.0}]]
            foreach read {early late} {
                set list [dict get $o $read]
                dict set values $read [expr {$m >= 0 && $m < 64 && [llength $list] ? [lindex $list $m] : -$held}]
            }
            set vout [sfdr_interpolate [lmap x [dict get $o shape] { expr {[dict exists $values $x] ? \
                [dict get $values $x] : $x} }] $h]
        }
        set v(voutp) [expr {$vcm + $vout / 2}]
        set v(voutn) [expr {$vcm - $vout / 2}]

        # gates in hold, set by their overdrive
        if {$hold} {
            foreach gate {s1p s1n s2p s2n} a {vinp vinn voutp voutn} b {tp tn vcm vcm} body {vinp vinn 0 0} {
                set delay [dict get $o delays $gate]
                foreach {cycle g d} [dict get $o overrides] { if {$cycle == $k && $g eq $gate} { set delay $d } }
                set low [expr {min($v($a), $v($b))}]
                set vsb [expr {$low - ($body eq "0" ? 0.0 : $v($body))}]
                set vt [sfdr_vt [dict get $o process] [dict get $o temp] $vsb [dict get $widths $gate]]
                set overdrive [expr {$::sfdr_slope * ($delay - $h)}]
                if {[dict exists $o floors $gate]} {
                    set overdrive [expr {max($overdrive, [dict get $o floors $gate])}]
                }
                set v(${gate}_gate) [expr {min([dict get $o highs $gate], max(0.0, $low + $vt + $overdrive))}]
            }
        }

        foreach c $keep {
            append text [format "  %.8e" [expr {$c eq "time" ? $t : $v($c)}]]
        }
        append text \n
    }
    set dir [file join $::sfdr_dir $name]
    file mkdir $dir
    set fh [open [file join $dir sfdr.txt] w]
    puts -nonewline $fh $text
    close $fh
    set fh [open [file join $dir sfdr_fin.txt] w]
    puts $fh [format "fin_hz = %.15e" [dict get $o fin_hz]]
    close $fh
    return $dir
}

# exit status, stdout and stderr of the script on DIR
proc sfdr_run {dir {process tt} {temp 27} {unset {}}} {
    set environment [list SIGNOFF_DIR=$dir SIGNOFF_CORNER=tt SIGNOFF_PROCESS=$process SIGNOFF_VDD=1.2 \
        SIGNOFF_TEMP=$temp]
    set environment [lmap item $environment { if {[lindex [split $item =] 0] in $unset} continue; set item }]
    set unsets [concat {*}[lmap name $unset { list -u $name }]]
    set errors [file join $::sfdr_dir [file tail $dir].err]
    file mkdir $::sfdr_dir
    set status 0
    if {[catch {exec env {*}$unsets {*}$environment tclsh [file join $::root benches sfdr.tcl] 2> $errors} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "sfdr.tcl did not run: $out" }
        set status [lindex $code 2]
    }
    set fh [open $errors]; set message [read $fh]; close $fh
    return [list $status $out $message]
}

# the printed figures; the run must succeed and print each line as name = number
proc sfdr_figures {dir {process tt} {temp 27}} {
    lassign [sfdr_run $dir $process $temp] status out message
    if {$status != 0} { error "sfdr.tcl exited $status: $message" }
    set figures {}
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "sfdr.tcl printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc sfdr_fails {dir pattern {process tt} {temp 27} {unset {}}} {
    lassign [sfdr_run $dir $process $temp $unset] status out message
    if {$status == 0} { return "exit status 0, printed: $out" }
    if {![string match $pattern $message]} { return "exit status $status with another message: $message" }
    return 1
}

proc sfdr_near {value want tolerance} {
    expr {abs($value - $want) <= $tolerance ? 1 : "got $value, want $want within $tolerance"}
}

# a folder whose sfdr.txt is the 55 dB case's with one edit
proc sfdr_edited {name edit} {
    set fh [open [file join [sfdr_case spur55] sfdr.txt]]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set lines [apply [list lines $edit] $lines]
    set dir [file join $::sfdr_dir $name]
    file mkdir $dir
    set fh [open [file join $dir sfdr.txt] w]; puts -nonewline $fh [join $lines \n]; close $fh
    file copy -force [file join [sfdr_case spur55] sfdr_fin.txt] $dir
    return $dir
}

# shared cases, written once
proc sfdr_case {name} {
    if {![info exists ::sfdr_cases($name)]} {
        set ::sfdr_cases($name) [switch $name {
            spur55 { sfdr_write spur55 early [sfdr_held 55] late [sfdr_held 55] }
        }]
    }
    return $::sfdr_cases($name)
}

# sfdr
test sfdr-spur-55 {a spur planted 55 dB under the fundamental gives sfdr_db = 55 within 0.1 dB} -body {
    set f [sfdr_figures [sfdr_case spur55]]
    list [sfdr_near [dict get $f sfdr_db] 55 0.1] [sfdr_near [dict get $f sfdr_early_db] 55 0.1] \
        [sfdr_near [dict get $f sfdr_late_db] 55 0.1]
} -result {1 1 1}

test sfdr-against-ngspice-fft {the 55 dB case's samples stepped through a PWL source and read by ngspice's fft
    give the script's SFDR within 0.5 dB} -body {
    set samples [lmap x [sfdr_held 55] { format %.8e $x }]
    set step $::sfdr_period
    set pwl "0 [lindex $samples 0]"
    for {set m 1} {$m < 64} {incr m} {
        append pwl " [expr {($m - 0.5) * $step}] [lindex $samples [expr {$m - 1}]]"
        append pwl " [expr {($m - 0.49) * $step}] [lindex $samples $m]"
    }
    # linearize puts a point at every step from 0 to 63 steps, each in the middle of a flat part
    set deck "* held samples against ngspice's fft\nvs a 0 pwl($pwl)\nr1 a 0 1k\n.tran $step [expr {63 * $step}]\n"
    append deck ".control\nset num_threads = 1\nset specwindow = none\nrun\nlinearize v(a)\nfft v(a)\n"
    append deck "let fund = mag(v(a)\[15\])\nlet spur = mag(v(a)\[7\])\n"
    append deck "echo \"fund_v = \$&fund\"\necho \"spur_v = \$&spur\"\n.endc\n.end\n"
    set spice [sizing::spice::simulate $deck [file join $::sfdr_dir ngspice] fft {fund_v spur_v}]
    set spice_db [expr {20 * log10([dict get $spice fund_v] / [dict get $spice spur_v])}]
    sfdr_near [dict get [sfdr_figures [sfdr_case spur55]] sfdr_early_db] $spice_db 0.5
} -result 1

test sfdr-spur-under-50 {a spur 49.9 dB under the fundamental gives sfdr_db under 50} -body {
    set f [sfdr_figures [sfdr_write spur499 early [sfdr_held 49.9] late [sfdr_held 49.9]]]
    list [expr {[dict get $f sfdr_db] < 50}] [sfdr_near [dict get $f sfdr_db] 49.9 0.05]
} -result {1 1}

test sfdr-spur-over-50 {a spur 50.1 dB under the fundamental gives sfdr_db over 50} -body {
    set f [sfdr_figures [sfdr_write spur501 early [sfdr_held 50.1 20] late [sfdr_held 50.1 20]]]
    list [expr {[dict get $f sfdr_db] > 50}] [sfdr_near [dict get $f sfdr_db] 50.1 0.05]
} -result {1 1}

# A tone at fs/2 samples as a(-1)^m, whose rms is a, while the fundamental's is 0.3 / sqrt(2).
test sfdr-spur-nyquist {a spur in bin 32, fs/2, whose rms is 55 dB under the fundamental's gives sfdr_db = 55
    within 0.1 dB} -body {
    set a [expr {0.3 / sqrt(2.0) * pow(10, -55 / 20.0)}]
    set spur {}
    for {set m 0} {$m < 64} {incr m} { lappend spur [expr {$m % 2 ? -$a : $a}] }
    set held [sfdr_add [sfdr_tone 0.3 15] $spur]
    sfdr_near [dict get [sfdr_figures [sfdr_write spur_nyquist early $held late $held]] sfdr_db] 55 0.1
} -result 1

test sfdr-early-worse {with the early set at 52 dB and the late at 58 dB, sfdr_db is 52} -body {
    set f [sfdr_figures [sfdr_write early_worse early [sfdr_held 52] late [sfdr_held 58 3]]]
    list [sfdr_near [dict get $f sfdr_db] 52 0.1] [sfdr_near [dict get $f sfdr_early_db] 52 0.1] \
        [sfdr_near [dict get $f sfdr_late_db] 58 0.1]
} -result {1 1 1}

test sfdr-late-worse {with the early set at 58 dB and the late at 52 dB, sfdr_db is 52} -body {
    set f [sfdr_figures [sfdr_write late_worse early [sfdr_held 58 3] late [sfdr_held 52]]]
    list [sfdr_near [dict get $f sfdr_db] 52 0.1] [sfdr_near [dict get $f sfdr_early_db] 58 0.1] \
        [sfdr_near [dict get $f sfdr_late_db] 52 0.1]
} -result {1 1 1}

test sfdr-collapsed-fundamental {a fundamental 60 dB down under spurs 40 and 50 dB down fails in the larger spur's
    bin, not read as the 10 dB between the spurs} -body {
    set held [sfdr_add [lmap x [sfdr_inputs] { expr {-$x * 1e-3} }] [sfdr_tone [expr {0.3e-2}] 7]]
    set held [sfdr_add $held [sfdr_tone [expr {0.3 * pow(10, -2.5)}] 21]]
    sfdr_fails [sfdr_write collapsed early $held late $held] "*early held samples peak in bin 7, not in bin 15*"
} -result 1

# input frequency
# a folder with the 55 dB case's sfdr.txt and TEXT as sfdr_fin.txt, or no sfdr_fin.txt for TEXT none
proc sfdr_fin_case {name text} {
    set dir [file join $::sfdr_dir $name]
    file mkdir $dir
    file copy -force [file join [sfdr_case spur55] sfdr.txt] $dir
    if {$text ne "none"} {
        set fh [open [file join $dir sfdr_fin.txt] w]; puts $fh $text; close $fh
    }
    return $dir
}

# fin = CYCLES / 64 fs, as the deck prints it
proc sfdr_fin_line {cycles} {
    format "fin_hz = %.15e" [expr {$cycles / 64.0 / $::sfdr_period}]
}

test sfdr-fin-right-tone {held samples of the tone in bin 15, fin = 113/64 fs, print every figure} -body {
    lsort [dict keys [sfdr_figures [sfdr_fin_case right_tone [sfdr_fin_line 113]]]]
} -result {held_gain sfdr_db sfdr_early_db sfdr_late_db skew_ps}

test sfdr-fin-other-tone-early {early held samples of a tone in bin 16, the late ones in bin 15, fail} -body {
    sfdr_fails [sfdr_write other_early early [sfdr_tone 0.3 16] late [sfdr_held 55]] \
        "*early held samples peak in bin 16, not in bin 15, the alias of fin = 4.414062500000000e+07 Hz*"
} -result 1

test sfdr-fin-other-tone-late {late held samples of a tone in bin 16, the early ones in bin 15, fail} -body {
    sfdr_fails [sfdr_write other_late early [sfdr_held 55] late [sfdr_tone 0.3 16]] \
        "*late held samples peak in bin 16, not in bin 15*"
} -result 1

test sfdr-fin-other-deck {the 55 dB case's samples with fin = 112/64 fs, whose alias is bin 16, fail} -body {
    sfdr_fails [sfdr_fin_case other_deck [sfdr_fin_line 112]] "*early held samples peak in bin 15, not in bin 16*"
} -result 1

test sfdr-fin-between-bins {fin = 113.5/64 fs, half way between bins 14 and 15, fails} -body {
    sfdr_fails [sfdr_fin_case between [sfdr_fin_line 113.5]] "*aliases to bin 14.50000 at fs = 25000000 Hz,\
        between two bins*"
} -result 1

test sfdr-fin-off-bin-over {fin 1.1e-4 of a bin off bin 15 fails} -body {
    sfdr_fails [sfdr_fin_case off_over [sfdr_fin_line [expr {113 - 1.1e-4}]]] "*aliases to bin 15.00011*between*"
} -result 1

test sfdr-fin-off-bin-under {fin 0.9e-4 of a bin off bin 15 is taken as bin 15} -body {
    sfdr_near [dict get [sfdr_figures [sfdr_fin_case off_under [sfdr_fin_line [expr {113 - 0.9e-4}]]]] sfdr_db] \
        55 0.1
} -result 1

test sfdr-fin-dc {fin = fs, whose alias is DC, fails} -body {
    sfdr_fails [sfdr_fin_case at_dc [sfdr_fin_line 64]] "*aliases to bin 0 *on DC or on fs/2*"
} -result 1

test sfdr-fin-nyquist {fin = 3/2 fs, whose alias is fs/2, fails} -body {
    sfdr_fails [sfdr_fin_case at_nyquist [sfdr_fin_line 96]] "*aliases to bin 32 *on DC or on fs/2*"
} -result 1

test sfdr-fin-missing {a run folder without sfdr_fin.txt fails} -body {
    sfdr_fails [sfdr_fin_case fin_missing none] "*no *sfdr_fin.txt*"
} -result 1

test sfdr-fin-empty {an empty sfdr_fin.txt fails} -body {
    sfdr_fails [sfdr_fin_case fin_empty ""] "*sfdr_fin.txt does not hold one line fin_hz = a positive number: ''*"
} -result 1

test sfdr-fin-garbled {fin_hz = 44.14MHz fails} -body {
    sfdr_fails [sfdr_fin_case fin_garbled "fin_hz = 44.14MHz"] "*does not hold one line fin_hz*44.14MHz*"
} -result 1

test sfdr-fin-zero {fin_hz = 0 fails} -body {
    sfdr_fails [sfdr_fin_case fin_zero "fin_hz = 0.000000000000000e+00"] "*does not hold one line fin_hz*"
} -result 1

test sfdr-fin-two-lines {two fin_hz lines fail} -body {
    sfdr_fails [sfdr_fin_case fin_two "[sfdr_fin_line 113]\n[sfdr_fin_line 113]"] "*does not hold one line fin_hz*"
} -result 1

# The held samples hold the fundamental in the alias worked by hand and a spur 55 dB under it, so a wrong alias
# fails the run or gives another SFDR.
proc sfdr_zone_case {name cycles bin spur_bin} {
    set held [sfdr_add [sfdr_tone 0.3 $bin] [sfdr_tone [expr {0.3 * pow(10, -55 / 20.0)}] $spur_bin]]
    set dir [sfdr_write $name early $held late $held fin_hz [expr {$cycles / 64.0 / $::sfdr_period}]]
    sfdr_near [dict get [sfdr_figures $dir] sfdr_db] 55 0.1
}

test sfdr-fin-zone-1 {fin = 7/64 fs, first Nyquist zone, is bin 7} -body {
    sfdr_zone_case zone1 7 7 20
} -result 1

test sfdr-fin-zone-2 {fin = 45/64 fs, second zone, mirrors to bin 64 - 45 = 19} -body {
    sfdr_zone_case zone2 45 19 13
} -result 1

test sfdr-fin-zone-3 {fin = 75/64 fs, third zone, is bin 75 - 64 = 11} -body {
    sfdr_zone_case zone3 75 11 25
} -result 1

test sfdr-fin-zone-4 {fin = 113/64 fs, fourth zone, mirrors to bin 128 - 113 = 15} -body {
    sfdr_zone_case zone4 113 15 7
} -result 1

# held gain
proc sfdr_gain_case {name gain {offset 0.0}} {
    set held [lmap x [sfdr_inputs] { expr {$gain * $x + $offset} }]
    set held [sfdr_add $held [sfdr_tone 1e-4 5]]
    return [dict get [sfdr_figures [sfdr_write $name early $held late $held]] held_gain]
}

proc sfdr_in_row {gain} { expr {$gain >= -1.00 && $gain <= -0.75} }

test sfdr-held-gain-plus-one {crossed outputs print held_gain = +1 within 1e-3, outside the row, exit 0} -body {
    set gain [sfdr_gain_case gain_plus 1.0]
    list [sfdr_near $gain 1.0 1e-3] [sfdr_in_row $gain]
} -result {1 0}

test sfdr-held-gain-half {a halved gain prints held_gain = -0.5 within 1e-3, outside the row, exit 0} -body {
    set gain [sfdr_gain_case gain_half -0.5]
    list [sfdr_near $gain -0.5 1e-3] [sfdr_in_row $gain]
} -result {1 0}

test sfdr-held-gain-inside {-0.9 with a 5 mV offset prints held_gain = -0.9 within 1e-3, inside the row} -body {
    set gain [sfdr_gain_case gain_inside -0.9 0.005]
    list [sfdr_near $gain -0.9 1e-3] [sfdr_in_row $gain]
} -result {1 1}

test sfdr-held-gain-early-read {with the early read at -0.9 and the late at -0.8, held_gain is the early's -0.9} -body {
    set early [lmap x [sfdr_inputs] { expr {-0.9 * $x} }]
    set late [lmap x [sfdr_inputs] { expr {-0.8 * $x} }]
    sfdr_near [dict get [sfdr_figures [sfdr_write gain_early early $early late $late]] held_gain] -0.9 1e-3
} -result 1

# missing and garbled input
test sfdr-missing-file {a run folder without sfdr.txt fails} -body {
    set dir [file join $::sfdr_dir empty]
    file mkdir $dir
    sfdr_fails $dir "*no *sfdr.txt*"
} -result 1

test sfdr-garbled-word {a word in a data row fails} -body {
    sfdr_fails [sfdr_edited garbled_word {lset lines 500 [string map {e- x-} [lindex $lines 500]]; set lines}] \
        "*line 501 is garbled*"
} -result 1

test sfdr-garbled-nan {nan in a data row fails, though Tcl reads it as a number} -body {
    sfdr_fails [sfdr_edited garbled_nan {lset lines 700 [lreplace [lindex $lines 700] 3 3 nan]; set lines}] \
        "*line 701 is garbled*"
} -result 1

test sfdr-garbled-number {a malformed number in a data row fails} -body {
    sfdr_fails [sfdr_edited garbled_number {lset lines 900 [lreplace [lindex $lines 900] 2 2 1.2.3e-01]; set lines}] \
        "*'1.2.3e-01' is not a number*"
} -result 1

test sfdr-garbled-octal {an integer with a leading zero, which Tcl would read as octal, fails} -body {
    sfdr_fails [sfdr_edited garbled_octal {lset lines 800 [lreplace [lindex $lines 800] 4 4 010]; set lines}] \
        "*line 801 is garbled*"
} -result 1

test sfdr-short-row {a row cut short, as a run stopped while writing leaves it, fails} -body {
    sfdr_fails [sfdr_edited short_row {lset lines end-1 [lrange [lindex $lines end-1] 0 5]; set lines}] \
        "*is garbled*"
} -result 1

test sfdr-header-only {a file with its header and no rows fails} -body {
    sfdr_fails [sfdr_edited header_only {lrange $lines 0 0}] "*holds no rows*"
} -result 1

test sfdr-missing-column {a file without the s2n_gate column fails} -body {
    sfdr_fails [sfdr_write missing_column drop s2n_gate] "*no column s2n_gate*"
} -result 1

test sfdr-time-back {a row whose time goes back fails} -body {
    sfdr_fails [sfdr_edited time_back {lset lines 300 [lreplace [lindex $lines 300] 0 0 1.00000000e-09]; set lines}] \
        "*time goes back*"
} -result 1

test sfdr-63-samples {a run of 4 + 63 cycles fails} -body {
    sfdr_fails [sfdr_write samples63 cycles 67] "*63 falling edges*not 64*"
} -result 1

test sfdr-65-samples {a run of 4 + 65 cycles fails} -body {
    sfdr_fails [sfdr_write samples65 cycles 69] "*65 falling edges*not 64*"
} -result 1

test sfdr-last-hold-open {a run that ends inside the 64th hold fails} -body {
    sfdr_fails [sfdr_write hold_open end_s [expr {68 * $::sfdr_period - 5e-9}]] "*no rising edge*"
} -result 1

test sfdr-short-hold {a clock that rises again 1.2 ns into the hold of cycle 40 fails} -body {
    sfdr_fails [sfdr_edited short_hold {
        set clk [lsearch -exact [lindex $lines 0] clk]
        set edge [sfdr_edge 40]
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            if {$line ne "" && [lindex $line 0] > $edge + 1.5e-9 && [lindex $line 0] < $edge + 20e-9} {
                set line [lreplace $line $clk $clk 1.20000000e+00]
            }
            lappend out $line
        }
        set out
    }] "*too short for its two reads*"
} -result 1

test sfdr-flat-clock {a clock that never changes fails} -body {
    sfdr_fails [sfdr_edited flat_clock {
        set clk [lsearch -exact [lindex $lines 0] clk]
        set out [list [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            lappend out [expr {$line eq "" ? "" : [lreplace $line $clk $clk 0.00000000e+00]}]
        }
        set out
    }] "*clk never changes*"
} -result 1

# skew
test sfdr-skew-positive {S2 off 150 ps before S1 on both sides gives skew_ps = 150 within 2 ps} -body {
    sfdr_near [dict get [sfdr_figures [sfdr_case spur55]] skew_ps] 150 2
} -result 1

test sfdr-skew-negative {S1 off 150 ps before S2 on both sides gives skew_ps = -150 within 2 ps} -body {
    set dir [sfdr_write skew_negative delays {s1p 200e-12 s2p 350e-12 s1n 200e-12 s2n 350e-12}]
    sfdr_near [dict get [sfdr_figures $dir] skew_ps] -150 2
} -result 1

test sfdr-skew-least-side-n {skews of 150 ps on the + side and 80 ps on the - side give 80} -body {
    set dir [sfdr_write skew_side_n delays {s1p 350e-12 s2p 200e-12 s1n 280e-12 s2n 200e-12}]
    sfdr_near [dict get [sfdr_figures $dir] skew_ps] 80 2
} -result 1

test sfdr-skew-least-side-p {skews of 80 ps on the + side and 150 ps on the - side give 80} -body {
    set dir [sfdr_write skew_side_p delays {s1p 450e-12 s2p 370e-12 s1n 350e-12 s2n 200e-12}]
    sfdr_near [dict get [sfdr_figures $dir] skew_ps] 80 2
} -result 1

test sfdr-skew-least-first-edge {a skew of 30 ps at the first measured edge alone gives 30} -body {
    sfdr_near [dict get [sfdr_figures [sfdr_write skew_first overrides {4 s1p 230e-12}]] skew_ps] 30 2
} -result 1

test sfdr-skew-least-last-edge {a skew of 30 ps at the last measured edge alone gives 30} -body {
    sfdr_near [dict get [sfdr_figures [sfdr_write skew_last overrides {67 s2n 320e-12}]] skew_ps] 30 2
} -result 1

test sfdr-skew-warmup-ignored {a negative skew at the last warm-up edge is not read} -body {
    sfdr_near [dict get [sfdr_figures [sfdr_write skew_warmup overrides {3 s1p 100e-12}]] skew_ps] 150 2
} -result 1

# A gate 2 mV above its lower terminal plus vt at its body bias stays on; 2 mV below, it turns off.
test sfdr-vt-s2-above {S2+ settling 2 mV over its vt at its body bias never turns off, which fails} -body {
    sfdr_fails [sfdr_write vt_s2_above floors {s2p 0.002}] "*S2+ does not turn off*"
} -result 1

test sfdr-vt-s2-below {S2+ settling 2 mV under its vt at its body bias turns off} -body {
    dict exists [sfdr_figures [sfdr_write vt_s2_below floors {s2p -0.002}]] skew_ps
} -result 1

test sfdr-vt-s1-above {S1- settling 2 mV over its vt, its body at its input, never turns off, which fails} -body {
    sfdr_fails [sfdr_write vt_s1_above floors {s1n 0.002}] "*S1- does not turn off*"
} -result 1

test sfdr-vt-s1-below {S1- settling 2 mV under its vt, its body at its input, turns off} -body {
    dict exists [sfdr_figures [sfdr_write vt_s1_below floors {s1n -0.002}]] skew_ps
} -result 1

test sfdr-vt-56c-above {at 56 C, between the device data's 27 and 85 C, S2- 2 mV over its vt fails} -body {
    sfdr_fails [sfdr_write vt_56_above floors {s2n 0.002} temp 56] "*S2- does not turn off*" tt 56
} -result 1

test sfdr-vt-56c-below {at 56 C S2- 2 mV under its vt turns off} -body {
    dict exists [sfdr_figures [sfdr_write vt_56_below floors {s2n -0.002} temp 56] tt 56] skew_ps
} -result 1

test sfdr-already-off {S2+ off at the falling edge, its gate in track under vcm plus vt, fails} -body {
    sfdr_fails [sfdr_write already_off highs {s1p 1.7 s1n 1.7 s2p 0.5 s2n 1.2}] "*S2+ is already off*"
} -result 1

# Turns S1+ off at the falling edge of cycle 30 and sets its gate on the edge's row to OVER volts of overdrive.
# Zero must come out exactly, so the gate is searched ulp by ulp for the value at which sfdr.tcl's arithmetic
# gives 0. The edge falls on that row, where clk is at half vdd, so nothing is interpolated, vsb reads as 0
# because the body sits at vinp, and sfdr_vt works the threshold by sfdr.tcl's expression.
proc sfdr_edge_overdrive {name over} {
    set dir [sfdr_write $name overrides {30 s1p 0}]
    set path [file join $dir sfdr.txt]
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set names [lindex $lines 0]
    set row [lsearch -exact -index 0 [lrange $lines 1 end] [sfdr_edge 30]]
    if {$row < 0} { error "no row at the falling edge of cycle 30" }
    incr row
    set line [lindex $lines $row]
    set vinp [lindex $line [lsearch -exact $names vinp]]
    set low [expr {min($vinp, [lindex $line [lsearch -exact $names tp]])}]
    set vt [sfdr_vt tt 27 0.0 [sfdr_width $::sampler::params::s1]]
    set gate [expr {$low + $vt}]
    set ulp [expr {pow(2, floor(log($gate) / log(2)) - 52)}]
    set found ""
    foreach step {0 1 -1 2 -2 3 -3 4 -4} {
        set candidate [expr {$gate + $step * $ulp}]
        if {$candidate - $low - $vt == 0.0} { set found $candidate; break }
    }
    if {$found eq ""} { error "no gate within 4 ulp gives an overdrive of exactly 0" }
    set column [lsearch -exact $names s1p_gate]
    lset lines $row [lreplace $line $column $column [format %.16e [expr {$found + $over}]]]
    set fh [open $path w]; puts -nonewline $fh [join $lines \n]; close $fh
    return $dir
}

# A switch is off once its overdrive falls below 0, so at exactly 0 on the falling edge S1+ is still on there.
test sfdr-edge-overdrive-zero {S1+ at exactly zero overdrive on the falling edge is not already off, and turns off
    on that edge: skew_ps = 0 - 200 ps} -body {
    sfdr_near [dict get [sfdr_figures [sfdr_edge_overdrive edge_zero 0.0]] skew_ps] -200 2
} -result 1

test sfdr-edge-overdrive-under {S1+ 1 uV under zero overdrive on the falling edge is already off} -body {
    sfdr_fails [sfdr_edge_overdrive edge_under -1e-6] "*S1+ is already off at the falling edge*"
} -result 1

# corner
test sfdr-temp-limits {the ends of the device data, -40 and 85 C, run} -body {
    list [dict exists [sfdr_figures [sfdr_write cold temp -40] tt -40] skew_ps] \
        [dict exists [sfdr_figures [sfdr_write hot temp 85] tt 85] skew_ps]
} -result {1 1}

test sfdr-temp-over {85.1 C fails} -body {
    sfdr_fails [sfdr_case spur55] "*temperature '85.1' lies outside*" tt 85.1
} -result 1

test sfdr-temp-under {-40.1 C fails} -body {
    sfdr_fails [sfdr_case spur55] "*temperature '-40.1' lies outside*" tt -40.1
} -result 1

test sfdr-temp-garbled {a temperature that is no number fails} -body {
    sfdr_fails [sfdr_case spur55] "*temperature 'hot'*" tt hot
} -result 1

test sfdr-process-unknown {the process nokit fails} -body {
    sfdr_fails [sfdr_case spur55] "*unknown process 'nokit'*" nokit
} -result 1

test sfdr-environment-missing {a run without SIGNOFF_TEMP fails} -body {
    sfdr_fails [sfdr_case spur55] "*SIGNOFF_TEMP is not set*" tt 27 SIGNOFF_TEMP
} -result 1
