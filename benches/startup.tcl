#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
namespace eval startup {
    variable columns {time_s gate_p_v gate_n_v supply_s}
    variable period_s 40e-9
    variable before_s 1e-9
    variable band 0.01
    variable least_after_supply 5
    variable tail 5
    variable tail_band 0.001

    proc read_table {path} {
        variable columns
        return [wrdata::read $path $columns]
    }

    # Reading k (from 1) must lie 1 ns before the falling clk edge of cycle k, so that a reading lost or
    # shifted is caught rather than counted as a cycle.
    proc check_times {times} {
        variable period_s
        variable before_s
        set k 0
        foreach t $times {
            set want [expr {$k * $period_s + $period_s / 2 - $before_s}]
            incr k
            if {abs($t - $want) > 1e-12} {
                error "reading $k lies at $t s, not at $want s (1 ns before the falling clk edge)"
            }
        }
    }

    # the moment vdd reaches its final value, which the deck writes on every row
    proc supply_time {column} {
        set supply [lindex $column 0]
        if {$supply < 0} { error "the supply settles at $supply s, before the run starts" }
        foreach value $column {
            if {$value != $supply} { error "the supply settles at $supply s on one row and at $value s on another" }
        }
        return $supply
    }

    # the readings taken after the supply settled, as a list of time and value pairs
    proc after_supply {times readings supply} {
        set out {}
        foreach t $times value $readings {
            if {$t > $supply} { lappend out [list $t $value] }
        }
        return $out
    }

    # The slope of the last readings, carried over every cycle after the supply settled, must stay within the
    # band of t_boot, because a drift too slow for the tail band would otherwise pass.
    proc check_settled {side pairs} {
        variable least_after_supply
        variable tail
        variable tail_band
        variable band
        set count [llength $pairs]
        if {$count < $least_after_supply} {
            error "$count readings after the supply settles, fewer than $least_after_supply"
        }
        set last [lindex $pairs end 1]
        if {$last <= 0} { error "the last reading of side $side is $last V: S1's gate is not boosted" }

        set values [lmap pair [lrange $pairs end-[expr {$tail - 1}] end] { lindex $pair 1 }]
        foreach pair [lrange $pairs end-[expr {$tail - 1}] end] {
            lassign $pair t value
            if {abs($value - $last) > $tail_band * $last} {
                error "side $side has not settled: the reading at $t s is $value V against the last, $last V"
            }
        }

        set middle [expr {($tail - 1) / 2.0}]
        set mean [expr {[tcl::mathop::+ {*}$values] / double($tail)}]
        set num 0.0
        set den 0.0
        set k 0
        foreach value $values {
            set num [expr {$num + ($k - $middle) * ($value - $mean)}]
            set den [expr {$den + ($k - $middle) ** 2}]
            incr k
        }
        set slope [expr {$num / $den}]
        set drift [expr {$slope * $count}]
        if {abs($drift) > $band * $last} {
            error [format "side %s has not settled: its last %d readings move %.3g V a cycle, %.4g V over the %d\
                cycles after the supply settles, more than %.4g V (1 %% of the last)" $side $tail $slope $drift \
                $count [expr {$band * $last}]]
        }
    }

    # A cycle that started while the supply was still ramping counts as starting at the supply's end.
    proc boot_s {pairs supply} {
        variable period_s
        variable before_s
        variable band
        set last [lindex $pairs end 1]
        set first [expr {[llength $pairs] - 1}]
        for {set k $first} {$k >= 0} {incr k -1} {
            if {abs([lindex $pairs $k 1] - $last) > $band * $last} break
            set first $k
        }
        set start [expr {[lindex $pairs $first 0] + $before_s - $period_s / 2}]
        return [expr {max(0.0, $start - $supply)}]
    }

    proc main {} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
        set table [read_table [file join $::env(SIGNOFF_DIR) startup.txt]]
        set times [dict get $table time_s]
        check_times $times
        set supply [supply_time [dict get $table supply_s]]
        set boot {}
        foreach side {p n} {
            set pairs [after_supply $times [dict get $table gate_${side}_v] $supply]
            check_settled $side $pairs
            lappend boot [boot_s $pairs $supply]
        }
        puts "t_boot_ns = [format %.3f [expr {[tcl::mathfunc::max {*}$boot] * 1e9}]]"
    }
}

if {[catch {startup::main} message]} {
    puts stderr "startup.tcl: $message"
    exit 1
}
