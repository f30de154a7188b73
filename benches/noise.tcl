#!/usr/bin/env tclsh
package require math::statistics
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval noise {
    variable columns {time clk voutp voutn sourcep sourcen}
    variable warmup 4
    variable most 256
    # 128 samples still give a 95 % interval of about -11 % to +14 % on the standard deviation
    variable least 128
    variable read_s 5e-9
    variable confidence 0.95
    # share of the known input's mean magnitude
    variable level_tolerance 0.01
    # largest standard error of the gain, as a share of the gain
    variable gain_error_limit 0.1
    # least residual taken as noise, one step of the printed figures (0.01 uV)
    variable least_deviation_v 1e-8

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

    proc differential {table plus minus t} {
        set times [dict get $table time]
        return [expr {[value_at $times [dict get $table $plus] $t] - [value_at $times [dict get $table $minus] $t]}]
    }

    # For each falling edge of clk past the warm-up: sourcep - sourcen at the start of its track phase and at the
    # edge, and voutp - voutn read_s after the edge. Returns the three lists.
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
        set starts {}
        set inputs {}
        set outputs {}
        foreach edge [lrange $falling $warmup end] {
            set read [expr {$edge + $read_s}]
            if {$read > $end} break
            set start ""
            foreach rise $rising {
                if {$rise > $edge && $rise <= $read} {
                    error "the hold from $edge s ends at $rise s, before its read $read_s s into it"
                }
                if {$rise < $edge} { set start $rise }
            }
            if {$start eq ""} { error "the track phase that ends at $edge s has no rising edge of clk before it" }
            lappend starts [differential $table sourcep sourcen $start]
            lappend inputs [differential $table sourcep sourcen $edge]
            lappend outputs [differential $table voutp voutn $read]
        }
        if {[llength $outputs] < $least} {
            error "[llength $outputs] held samples after the $warmup cycles of the warm-up, fewer than the $least needed"
        }
        if {[llength $outputs] > $most} { error "[llength $outputs] held samples, more than the bench's $most" }
        return [list $starts $inputs $outputs]
    }

    # The known input must hold one magnitude, change sign from each sample to the next and stay still through
    # each track phase.
    proc check_input {starts inputs} {
        variable level_tolerance
        set sum 0.0
        foreach x $inputs { set sum [expr {$sum + abs($x)}] }
        set magnitude [expr {$sum / [llength $inputs]}]
        if {$magnitude == 0.0} { error "the known input sourcep - sourcen is zero at every sampling instant" }
        set band [expr {$level_tolerance * $magnitude}]
        set previous ""
        set k 0
        foreach start $starts x $inputs {
            if {abs(abs($x) - $magnitude) > $band} {
                error "the known input of sample $k is $x V, not within [format %g [expr {$level_tolerance * 100}]] % of\
                    the mean magnitude $magnitude V"
            }
            if {abs($x - $start) > $band} {
                error "the known input of sample $k moves from $start V to $x V during its track phase"
            }
            if {$previous ne "" && ($x > 0) == ($previous > 0)} {
                error "the known input does not alternate: samples [expr {$k - 1}] and $k are $previous V and $x V"
            }
            set previous $x
            incr k
        }
    }

    # Least squares of the outputs on the known inputs with an intercept. The mean and the gain each take a
    # degree of freedom from the residuals.
    proc fit {inputs outputs} {
        variable gain_error_limit
        variable least_deviation_v
        set count [llength $inputs]
        set mean_x [math::statistics::mean $inputs]
        set mean_y [math::statistics::mean $outputs]
        set sxx 0.0
        set sxy 0.0
        foreach x $inputs y $outputs {
            set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
            set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        }
        if {$sxx <= 0.0} { error "the known input does not vary" }
        set gain [expr {$sxy / $sxx}]
        if {!($gain == $gain && abs($gain) < 1e300)} { error "the held gain is not finite: $gain" }
        set residual 0.0
        foreach x $inputs y $outputs {
            set residual [expr {$residual + ($y - $mean_y - $gain * ($x - $mean_x)) ** 2}]
        }
        set degrees [expr {$count - 2}]
        set deviation [expr {sqrt($residual / $degrees)}]
        if {$deviation < $least_deviation_v} {
            error "the $count held samples do not vary about the fitted gain and mean: no noise reached the outputs"
        }
        set gain_error [expr {$deviation / sqrt($sxx)}]
        if {$gain_error > $gain_error_limit * abs($gain)} {
            error "the held gain $gain is near zero: its standard error $gain_error is more than\
                [format %g [expr {$gain_error_limit * 100}]] % of it"
        }
        return [dict create gain $gain gain_error $gain_error deviation $deviation degrees $degrees]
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

    # The gain's own error is folded into the chi-square interval: on a log scale each end and z times the gain's
    # relative standard error add in quadrature, which holds because the two are independent in a least-squares
    # fit.
    proc input_referred {fit confidence} {
        dict with fit {}
        set tail [expr {(1.0 - $confidence) / 2.0}]
        set below [expr {0.5 * log([chisquare_quantile $degrees [expr {1.0 - $tail}]] / $degrees)}]
        set above [expr {0.5 * log($degrees / [chisquare_quantile $degrees $tail])}]
        set z [expr {sqrt([chisquare_quantile 1 $confidence])}]
        set spread [expr {$z * $gain_error / abs($gain)}]
        set value [expr {$deviation / abs($gain)}]
        set low [expr {$value * exp(-hypot($below, $spread))}]
        set high [expr {$value * exp(hypot($above, $spread))}]
        return [list $value $low $high]
    }

    proc main {} {
        variable confidence
        if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
        lassign [samples [read_table [file join $::env(SIGNOFF_DIR) noise.txt]]] starts inputs outputs
        check_input $starts $inputs
        set fit [fit $inputs $outputs]
        lassign [input_referred $fit $confidence] value low high
        puts "vn_uv = [format %.2f [expr {$value * 1e6}]]"
        puts "vn_low_uv = [format %.2f [expr {$low * 1e6}]]"
        puts "vn_high_uv = [format %.2f [expr {$high * 1e6}]]"
        puts "vn_output_uv = [format %.2f [expr {[dict get $fit deviation] * 1e6}]]"
        puts "noise_gain = [format %.5f [dict get $fit gain]]"
        puts "vn_samples = [llength $outputs]"
    }
}

if {[catch {noise::main} message]} {
    puts stderr "noise.tcl: $message"
    exit 1
}
