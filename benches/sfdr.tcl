#!/usr/bin/env tclsh
package require math::fourier
package require math::statistics

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing load.tcl]
source [file join $root benches wrdata.tcl]

namespace eval sfdr {
    variable columns {time clk vinp vinn voutp voutn tp tn vcm s1p_gate s1n_gate s2p_gate s2n_gate}
    variable warmup 4
    variable samples 64
    # a tone off its bin by 1e-4 of a bin spills 80 dB under itself into the next
    variable bin_tolerance 1e-4
    variable early_s 5e-9
    variable late_s 1e-9
    variable temps {-40 27 85}

    proc read_table {path} {
        variable columns
        return [wrdata::read $path $columns]
    }

    # index of the last row at or before T
    proc locate {times t} {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "time $t s lies outside the data ([lindex $times 0] to [lindex $times end] s)"
        }
        set low 0
        set high [expr {[llength $times] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
        }
        return $low
    }

    proc value_at {table name t} {
        set times [dict get $table time]
        set values [dict get $table $name]
        set i [locate $times $t]
        set j [expr {min($i + 1, [llength $times] - 1)}]
        set t0 [lindex $times $i]
        set t1 [lindex $times $j]
        if {$t1 == $t0} { return [lindex $values $j] }
        set v0 [lindex $values $i]
        return [expr {$v0 + ([lindex $values $j] - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }

    # the measured holds, each {falling rising}
    proc holds {table} {
        variable warmup
        variable samples
        variable early_s
        variable late_s
        set clk [dict get $table clk]
        set low [tcl::mathfunc::min {*}$clk]
        set high [tcl::mathfunc::max {*}$clk]
        if {$high <= $low} { error "clk never changes" }
        lassign [wrdata::crossings [dict get $table time] $clk [expr {($low + $high) / 2.0}]] falling rising

        set falling [lrange $falling $warmup end]
        if {[llength $falling] != $samples} {
            error "clk has [llength $falling] falling edges after the $warmup of the warm-up, not $samples"
        }
        set holds {}
        foreach edge $falling {
            while {[llength $rising] && [lindex $rising 0] <= $edge} { set rising [lrange $rising 1 end] }
            if {![llength $rising]} { error "the hold from $edge s has no rising edge of clk after it" }
            set end [lindex $rising 0]
            if {$end - $edge <= $early_s + $late_s} {
                error "the hold from $edge s lasts [expr {($end - $edge) * 1e9}] ns, too short for its two reads"
            }
            lappend holds [list $edge $end]
        }
        return $holds
    }

    # the input frequency that the deck prints to sfdr_fin.txt, Hz
    proc read_fin {path} {
        if {![file exists $path]} { error "no $path" }
        set fh [open $path]
        set text [string trim [read $fh]]
        close $fh
        if {![regexp {^fin_hz = ([0-9]\.[0-9]+e[-+][0-9]+)$} $text -> fin] || $fin <= 0} {
            error "$path does not hold one line fin_hz = a positive number: '$text'"
        }
        return $fin
    }

    # the bin of the DFT of SAMPLES points that FIN aliases to at the sampling rate FS
    proc alias_bin {fin fs} {
        variable samples
        variable bin_tolerance
        set fold [expr {fmod($fin, $fs)}]
        if {$fold > $fs / 2} { set fold [expr {$fs - $fold}] }
        set position [expr {$fold / $fs * $samples}]
        set bin [expr {round($position)}]
        if {abs($position - $bin) > $bin_tolerance} {
            error "fin = $fin Hz aliases to bin [format %.5f $position] at fs = [format %.10g $fs] Hz, between\
                two bins, so it would leak"
        }
        if {$bin == 0 || $bin == $samples / 2} {
            error "fin = $fin Hz aliases to bin $bin at fs = [format %.10g $fs] Hz, on DC or on fs/2"
        }
        return $bin
    }

    proc differential {table plus minus t} {
        return [expr {[value_at $table $plus $t] - [value_at $table $minus $t]}]
    }

    # The fundamental's bin is the input's alias, not the largest bin, so that neither a deck with another
    # input frequency nor a collapsed fundamental is read as an SFDR between two spurs. A tone at fs/2 has no
    # image at negative frequency, so its whole power stands in bin samples/2, which is halved to count it as
    # the other bins count theirs.
    proc sfdr_db {values bin} {
        variable samples
        set powers {}
        set i 0
        foreach coefficient [lrange [math::fourier::dft $values] 0 [expr {$samples / 2}]] {
            lassign $coefficient re im
            set share [expr {$i == $samples / 2 ? 0.5 : 1.0}]
            lappend powers [expr {$share * ($re * $re + $im * $im)}]
            incr i
        }
        set fundamental [lindex $powers $bin]
        set spur 0.0
        set spur_bin 0
        for {set i 1} {$i <= $samples / 2} {incr i} {
            if {$i != $bin && [lindex $powers $i] > $spur} {
                set spur [lindex $powers $i]
                set spur_bin $i
            }
        }
        if {$spur > 0.0 && $spur >= $fundamental} { error "peak in bin $spur_bin, not in bin $bin" }
        if {$fundamental <= 0.0} { error "hold no power in bin $bin" }
        if {$spur <= 0.0} { error "hold no power outside bin $bin" }
        return [expr {10.0 * log10($fundamental / $spur)}]
    }

    # least-squares slope with an intercept
    proc held_gain {inputs held} {
        if {[catch {math::statistics::linear-model $inputs $held 1} model]} { error "no held gain: $model" }
        return [lindex $model 1]
    }

    proc finger_width {name params} {
        if {[dict get $params flavour] ne "nfet" || [dict get $params l] != 0.15} {
            error "$name is not an nfet of L 0.15 um, the only kind the skew reads thresholds for"
        }
        return [expr {double([dict get $params w]) / [dict get $params nf]}]
    }

    proc check_corner {process temp} {
        variable temps
        if {$process ni $sizing::devices::corners} { error "unknown process '$process'" }
        if {![string is double -strict $temp] || $temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
            error "temperature '$temp' lies outside the device data ([lindex $temps 0] to [lindex $temps end] C)"
        }
    }

    # Vt of an n15 finger at the vsb rows of the device data, 0 to 0.6 V, linear in temperature between the
    # temperatures of the data. The model is linear in vsb between those rows, so the table loses nothing.
    proc thresholds {process width temp} {
        variable temps
        foreach t0 [lrange $temps 0 end-1] t1 [lrange $temps 1 end] {
            if {$temp <= $t1} break
        }
        set table {}
        for {set i 0} {$i <= 6} {incr i} {
            set v0 [sizing::model::vt $process n15 $t0 [expr {$i * 0.1}] $width]
            set v1 [sizing::model::vt $process n15 $t1 [expr {$i * 0.1}] $width]
            lappend table [expr {$v0 + ($v1 - $v0) * ($temp - $t0) / double($t1 - $t0)}]
        }
        return $table
    }

    proc threshold {table vsb} {
        set i [expr {min(5, int($vsb / 0.1))}]
        set v0 [lindex $table $i]
        return [expr {$v0 + ([lindex $table [expr {$i + 1}]] - $v0) * ($vsb / 0.1 - $i)}]
    }

    # gate minus the lower terminal minus vt; SWITCH is a dict of gate, terminals, body (a column or 0) and
    # thresholds
    proc overdrive {table switch t} {
        lassign [dict get $switch terminals] a b
        set low [expr {min([value_at $table $a $t], [value_at $table $b $t])}]
        set body [dict get $switch body]
        if {$body ne "0"} { set body [value_at $table $body $t] }
        # vsb is held inside the device data's 0 to 0.6 V. S1's body sits at its input, so its vsb is zero or
        # slightly negative and reads as 0.
        set vsb [expr {min(0.6, max(0.0, $low - $body))}]
        set vt [threshold [dict get $switch thresholds] $vsb]
        return [expr {[value_at $table [dict get $switch gate] $t] - $low - $vt}]
    }

    # first time in [FROM, TO] the overdrive falls below 0
    proc off_time {table name switch from to} {
        set times [dict get $table time]
        set t0 $from
        set f0 [overdrive $table $switch $from]
        if {$f0 < 0} { error "$name is already off at the falling edge of clk at $from s" }
        set points [lrange $times [expr {[locate $times $from] + 1}] [locate $times $to]]
        foreach t [concat $points $to] {
            if {$t <= $t0} continue
            set f [overdrive $table $switch $t]
            if {$f < 0} { return [expr {$t0 + ($t - $t0) * $f0 / ($f0 - $f)}] }
            set t0 $t
            set f0 $f
        }
        error "$name does not turn off between $from and $to s"
    }

    # least of S1 off minus S2 off over the holds and both sides, ps
    proc skew_ps {table holds process temp} {
        set s1 [thresholds $process [finger_width S1 $sampler::params::s1] $temp]
        set s2 [thresholds $process [finger_width S2 $sampler::params::s2] $temp]
        set switches [list \
            S1+ [dict create gate s1p_gate terminals {vinp tp} body vinp thresholds $s1] \
            S2+ [dict create gate s2p_gate terminals {voutp vcm} body 0 thresholds $s2] \
            S1- [dict create gate s1n_gate terminals {vinn tn} body vinn thresholds $s1] \
            S2- [dict create gate s2n_gate terminals {voutn vcm} body 0 thresholds $s2]]
        set least {}
        foreach hold $holds {
            lassign $hold edge end
            set middle [expr {($edge + $end) / 2.0}]
            foreach {name1 switch1 name2 switch2} $switches {
                set off1 [off_time $table $name1 $switch1 $edge $middle]
                set off2 [off_time $table $name2 $switch2 $edge $middle]
                set skew [expr {($off1 - $off2) * 1e12}]
                if {$least eq "" || $skew < $least} { set least $skew }
            }
        }
        return $least
    }

    proc main {} {
        variable early_s
        variable late_s
        foreach name {SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_TEMP} {
            if {![info exists ::env($name)]} { error "$name is not set" }
        }
        set process $::env(SIGNOFF_PROCESS)
        set temp $::env(SIGNOFF_TEMP)
        check_corner $process $temp
        sizing::model::load [file join $::root tests cases devices.txt]

        set table [read_table [file join $::env(SIGNOFF_DIR) sfdr.txt]]
        set fin [read_fin [file join $::env(SIGNOFF_DIR) sfdr_fin.txt]]
        set holds [holds $table]
        set fs [expr {([llength $holds] - 1) / ([lindex $holds end 0] - [lindex $holds 0 0])}]
        set bin [alias_bin $fin $fs]
        set inputs {}
        set early {}
        set late {}
        foreach hold $holds {
            lassign $hold edge end
            lappend inputs [differential $table vinp vinn $edge]
            lappend early [differential $table voutp voutn [expr {$edge + $early_s}]]
            lappend late [differential $table voutp voutn [expr {$end - $late_s}]]
        }
        foreach read {early late} {
            if {[catch {sfdr_db [set $read] $bin} db]} {
                error "the $read held samples $db, the alias of fin = $fin Hz at fs = [format %.10g $fs] Hz"
            }
            set ${read}_db $db
        }
        set gain [held_gain $inputs $early]
        set skew [skew_ps $table $holds $process $temp]

        puts "sfdr_db = [format %.3f [expr {min($early_db, $late_db)}]]"
        puts "sfdr_early_db = [format %.3f $early_db]"
        puts "sfdr_late_db = [format %.3f $late_db]"
        puts "held_gain = [format %.5f $gain]"
        puts "skew_ps = [format %.2f $skew]"
    }
}

if {[catch {sfdr::main} message]} {
    puts stderr "sfdr.tcl: $message"
    exit 1
}
