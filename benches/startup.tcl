#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
namespace eval startup {
    variable columns {time_s boot_p_v boot_n_v}
    variable period_s 40e-9
    variable before_s 1e-9
    variable ramp_s 100e-9
    variable band 0.01
    variable least_after_ramp 5
    variable tail 5
    variable tail_band 0.001

    proc read_table {path} {
        variable columns
        return [wrdata::read $path $columns]
    }

    # Reading k (from 1) must lie 1 ns before the rising clk edge at k periods, so that a reading lost or
    # shifted is caught rather than counted as a cycle.
    proc check_times {times} {
        variable period_s
        variable before_s
        set k 0
        foreach t $times {
            incr k
            set want [expr {$k * $period_s - $before_s}]
            if {abs($t - $want) > 1e-12} {
                error "reading $k lies at $t s, not at $want s (1 ns before the rising clk edge)"
            }
        }
    }

    # The last 5 readings must lie within 0.1 % of the last, ten times tighter than the band of t_boot. A drift
    # slower than about 40 cycles can still pass.
    proc check_settled {side times readings} {
        variable ramp_s
        variable least_after_ramp
        variable tail
        variable tail_band
        set after [llength [lmap t $times { if {$t <= $ramp_s} continue; set t }]]
        if {$after < $least_after_ramp} {
            error "$after readings after the ramp ends at $ramp_s s, fewer than $least_after_ramp"
        }
        set last [lindex $readings end]
        if {$last <= 0} { error "the last reading of side $side is $last V: the boot capacitor is not charged" }
        foreach t [lrange $times end-[expr {$tail - 1}] end] value [lrange $readings end-[expr {$tail - 1}] end] {
            if {abs($value - $last) > $tail_band * $last} {
                error "side $side has not settled: the reading at $t s is $value V against the last, $last V"
            }
        }
    }

    # A cycle starts at its rising clk edge, which starts its track phase, and its reading is the one taken
    # 1 ns before that edge: the charge its track phase puts on S1's gate. t_boot is the start of the first
    # cycle from which on every reading lies within 1 % of the last.
    proc boot_s {times readings} {
        variable before_s
        variable band
        set last [lindex $readings end]
        set first [expr {[llength $readings] - 1}]
        for {set k $first} {$k >= 0} {incr k -1} {
            if {abs([lindex $readings $k] - $last) > $band * $last} break
            set first $k
        }
        return [expr {[lindex $times $first] + $before_s}]
    }

    proc main {} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
        set table [read_table [file join $::env(SIGNOFF_DIR) startup.txt]]
        set times [dict get $table time_s]
        check_times $times
        set boot {}
        foreach side {p n} {
            set readings [dict get $table boot_${side}_v]
            check_settled $side $times $readings
            lappend boot [boot_s $times $readings]
        }
        puts "t_boot_ns = [format %.3f [expr {[tcl::mathfunc::max {*}$boot] * 1e9}]]"
    }
}

if {[catch {startup::main} message]} {
    puts stderr "startup.tcl: $message"
    exit 1
}
