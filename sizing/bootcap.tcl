namespace eval sizing::bootcap {
    variable stress_limit 1.95

    proc ratio_to_r {ratio} { return [expr {double($ratio) / (1.0 + $ratio)}] }

    # S1's gate-source voltage in track, C_P taken to ground
    proc vgs {ratio vdd vin} {
        set r [ratio_to_r $ratio]
        return [expr {$r * $vdd - (1.0 - $r) * $vin}]
    }

    # the boosted node against ground, the greatest terminal pair of the bootstrap
    proc stress_bound {ratio vdd vin} {
        return [expr {[ratio_to_r $ratio] * ($vdd + $vin)}]
    }

    proc accept {ratio vdd vin} {
        variable stress_limit
        if {![string is double -strict $ratio] || $ratio <= 0} { error "bootcap: ratio '$ratio' is not a positive number" }
        set bound [stress_bound $ratio $vdd $vin]
        if {$bound > $stress_limit} {
            error "bootcap: ratio $ratio puts [format %.4f $bound] V across the boosted node and ground, over $stress_limit V"
        }
        return $bound
    }

    # least ratio at which S1 of width W1 (um, fingers FINGER um wide) meets R1 (ohm) at vdd, by bisection on a
    # log scale
    proc least_ratio {w1 finger r1 vdd vin cases} {
        set target [expr {$r1 * $w1}]
        set low 0.1; set high 1000.0
        if {![meets $high $finger $vdd $vin $cases $target]} { error "bootcap: no ratio up to $high meets $r1 ohm with S1 at $w1 um" }
        if {[meets $low $finger $vdd $vin $cases $target]} { return $low }
        for {set i 0} {$i < 60} {incr i} {
            set mid [expr {sqrt($low * $high)}]
            if {[meets $mid $finger $vdd $vin $cases $target]} { set high $mid } else { set low $mid }
        }
        return $high
    }

    proc meets {ratio finger vdd vin cases target} {
        set rho [lindex [sizing::model::worst_ron_w $cases n15 0 [vgs $ratio $vdd $vin] $finger] 0]
        return [expr {$rho <= $target}]
    }

    # greatest ratio whose stress bound stays at the limit; Inf when every ratio does
    proc greatest_ratio {vdd vin} {
        variable stress_limit
        set reach [expr {$vdd + $vin}]
        if {$reach <= $stress_limit} { return Inf }
        set r [expr {$stress_limit / $reach}]
        return [expr {$r / (1.0 - $r)}]
    }
}
