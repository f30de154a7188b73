namespace eval sizing::model {
    variable data {}
    # kind: length (um) and the finger widths (um) of the device data, by instance name
    variable kinds {
        n15 {length 0.15 widths {0.42 n15w042 1.0 n15w100 2.5 n15w250 5.0 n15w500}}
        n35 {length 0.35 widths {1.0 n35w100}}
        p35 {length 0.35 widths {1.0 p35w100 4.0 p35w400}}
    }

    proc load {path} {
        variable data
        set data [sizing::devices::read $path]
    }

    # one figure of one device row, linear in vsb between the rows
    proc row_figure {corner device temp vsb index} {
        variable data
        if {![dict size $data]} { error "model: no device data loaded" }
        if {$vsb < -1e-9 || $vsb > 0.6 + 1e-9} { error "model: vsb = $vsb V lies outside the device data (0 to 0.6 V)" }
        set low [expr {min(5, int(floor($vsb / 0.1 + 1e-9)))}]
        set x [expr {$vsb / 0.1 - $low}]
        set key0 [list $corner $device $temp [format %.2f [expr {$low * 0.1}]]]
        set key1 [list $corner $device $temp [format %.2f [expr {($low + 1) * 0.1}]]]
        if {![dict exists $data $key0]} { error "model: no device data for $key0" }
        set a [lindex [dict get $data $key0] $index]
        set b [lindex [dict get $data $key1] $index]
        return [expr {$a + ($b - $a) * $x}]
    }

    # A figure of KIND at finger width WIDTH, linear in log(width) between the widths of the data and held at
    # the nearer end outside them. PER_UM divides by the row's width first.
    proc figure {corner kind temp vsb index width {per_um 0}} {
        variable kinds
        if {![dict exists $kinds $kind]} { error "model: no device kind '$kind'" }
        if {![string is double -strict $width] || $width <= 0} { error "model: finger width '$width' is not a positive number" }
        set widths [dict get $kinds $kind widths]
        set pairs {}
        foreach {w device} $widths {
            set v [row_figure $corner $device $temp $vsb $index]
            lappend pairs [list $w [expr {$per_um ? $v / $w : $v}]]
        }
        if {[llength $pairs] == 1 || $width <= [lindex $pairs 0 0]} { return [lindex $pairs 0 1] }
        if {$width >= [lindex $pairs end 0]} { return [lindex $pairs end 1] }
        for {set i 1} {$i < [llength $pairs]} {incr i} {
            lassign [lindex $pairs [expr {$i - 1}]] w0 v0
            lassign [lindex $pairs $i] w1 v1
            if {$width <= $w1} {
                set x [expr {log($width / $w0) / log($w1 / $w0)}]
                return [expr {$v0 + ($v1 - $v0) * $x}]
            }
        }
    }

    proc vt {corner kind temp vsb width} { return [figure $corner $kind $temp $vsb 0 $width] }

    # conductance per um at overdrive vov, from the rows' conductances at the overdrives of the device data:
    # exponential between points at or below 0.05 V, linear above, and in proportion to vov past 0.6 V
    proc conductance {corner kind temp vsb vov width} {
        set points {}
        set index 1
        foreach x $sizing::devices::overdrives {
            lappend points [list $x [figure $corner $kind $temp $vsb $index $width 1]]
            incr index
        }
        lassign [lindex $points end] x1 g1
        if {$vov >= $x1} { return [expr {$g1 * $vov / $x1}] }
        if {$vov < [lindex $points 0 0]} {
            lassign [lindex $points 0] x0 g0
            lassign [lindex $points 1] x1 g1
            return [expr {$g0 * exp(log($g1 / $g0) * ($vov - $x0) / ($x1 - $x0))}]
        }
        for {set i 1} {$i < [llength $points]} {incr i} {
            lassign [lindex $points [expr {$i - 1}]] x0 g0
            lassign [lindex $points $i] x1 g1
            if {$vov <= $x1} {
                set t [expr {($vov - $x0) / ($x1 - $x0)}]
                if {$x1 <= 0.05} { return [expr {$g0 * exp(log($g1 / $g0) * $t)}] }
                return [expr {$g0 + ($g1 - $g0) * $t}]
            }
        }
    }

    # k' in A/V2, 0.2 V above vt
    proc kprime {corner kind temp vsb width} {
        variable kinds
        return [expr {[conductance $corner $kind $temp $vsb 0.2 $width] * [dict get $kinds $kind length] / 0.2}]
    }

    # on-resistance times width in ohm um at a small drain-source voltage, for fingers WIDTH um wide
    proc ron_w {corner kind temp vsb vgs width} {
        set vov [expr {$vgs - [vt $corner $kind $temp $vsb $width]}]
        return [expr {1.0 / [conductance $corner $kind $temp $vsb $vov $width]}]
    }

    # the greatest ron_w over CASES, a list of {corner temp}; returns {ron_w corner temp}
    proc worst_ron_w {cases kind vsb vgs width} {
        set worst {}
        foreach case $cases {
            lassign $case corner temp
            set rw [ron_w $corner $kind $temp $vsb $vgs $width]
            if {![llength $worst] || $rw > [lindex $worst 0]} { set worst [list $rw $corner $temp] }
        }
        if {![llength $worst]} { error "model: no corner to take the worst of" }
        return $worst
    }

    # per um of width, F
    proc cgg {corner kind temp width} { return [figure $corner $kind $temp 0 8 $width 1] }
    proc cjd {corner kind temp vsb width} { return [figure $corner $kind $temp $vsb 9 $width 1] }
    proc cg_off {corner kind temp vsb width} { return [figure $corner $kind $temp $vsb 10 $width 1] }
}
