#!/usr/bin/env tclsh
package require math::statistics
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval noise {
    variable columns {time clk voutp voutn}
    variable warmup 4
    variable most 256
    # 128 samples still give a 95 % interval of about -11 % to +14 % on the standard deviation
    variable least 128
    variable read_s 5e-9
    variable confidence 0.95

    proc read_table {path} {
        variable columns
        return [wrdata::read $path $columns]
    }

    # linear between the rows around T
    proc value_at {times values t} {
        set low 0
        set high [expr {[llength $times] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
        }
        set t0 [lindex $times $low]
        set t1 [lindex $times $high]
        set v0 [lindex $values $low]
        if {$t1 == $t0} { return [lindex $values $high] }
        return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }

    # voutp - voutn read_s after each falling edge of clk past the warm-up
    proc samples {table} {
        variable warmup
        variable most
        variable least
        variable read_s
        set times [dict get $table time]
        set clk [dict get $table clk]
        set low [tcl::mathfunc::min {*}$clk]
        set high [tcl::mathfunc::max {*}$clk]
        if {$high <= $low} { error "clk never changes" }
        set level [expr {($low + $high) / 2.0}]

        lassign [wrdata::crossings $times $clk $level] falling rising

        set end [lindex $times end]
        set out {}
        foreach edge [lrange $falling $warmup end] {
            set read [expr {$edge + $read_s}]
            if {$read > $end} break
            foreach start $rising {
                if {$start > $edge && $start <= $read} {
                    error "the hold from $edge s ends at $start s, before its read $read_s s into it"
                }
            }
            lappend out [expr {[value_at $times [dict get $table voutp] $read]
                - [value_at $times [dict get $table voutn] $read]}]
        }
        if {[llength $out] < $least} {
            error "[llength $out] held samples after the $warmup cycles of the warm-up, fewer than the $least needed"
        }
        if {[llength $out] > $most} { error "[llength $out] held samples, more than the bench's $most" }
        return $out
    }

    # chi-square quantile at probability P, by bisection on tcllib's distribution
    proc chisquare_quantile {degrees p} {
        set low 0.0
        set high [expr {$degrees + 20.0 * sqrt(2.0 * $degrees) + 50.0}]
        for {set i 0} {$i < 200 && $high - $low > 1e-12 * $high} {incr i} {
            set middle [expr {($low + $high) / 2.0}]
            if {[math::statistics::cdf-chisquare $degrees $middle] < $p} { set low $middle } else { set high $middle }
        }
        return [expr {($low + $high) / 2.0}]
    }

    # standard deviation about the mean and its interval at CONFIDENCE, from the chi-square distribution of the
    # sample variance
    proc deviation {values confidence} {
        set degrees [expr {[llength $values] - 1}]
        set deviation [math::statistics::stdev $values]
        if {$deviation <= 0} { error "the [llength $values] held samples do not vary: no noise reached the outputs" }
        set tail [expr {(1.0 - $confidence) / 2.0}]
        set low [expr {$deviation * sqrt($degrees / [chisquare_quantile $degrees [expr {1.0 - $tail}]])}]
        set high [expr {$deviation * sqrt($degrees / [chisquare_quantile $degrees $tail])}]
        return [list $deviation $low $high]
    }

    proc main {} {
        variable confidence
        if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
        set values [samples [read_table [file join $::env(SIGNOFF_DIR) noise.txt]]]
        lassign [deviation $values $confidence] deviation low high
        puts "vn_uv = [format %.2f [expr {$deviation * 1e6}]]"
        puts "vn_low_uv = [format %.2f [expr {$low * 1e6}]]"
        puts "vn_high_uv = [format %.2f [expr {$high * 1e6}]]"
        puts "vn_samples = [llength $values]"
    }
}

if {[catch {noise::main} message]} {
    puts stderr "noise.tcl: $message"
    exit 1
}
