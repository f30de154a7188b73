namespace eval sizing::devices {
    variable corners {tt ss ff sf fs}
    variable devices {n15w042 n15w100 n15w250 n15w500 n35w100 p35w100 p35w400}
    variable temps {-40 27 85}
    variable vsbs {0 0.1 0.2 0.3 0.4 0.5 0.6}
    variable overdrives {-0.1 0 0.05 0.1 0.2 0.4 0.6}
    variable columns {corner device temp_c vsb_v vt_v g_m010_s g_000_s g_005_s g_010_s g_020_s g_040_s g_060_s
        cgg_f cjd_f cg_off_f}

    # the deck's rows at one corner, each checked
    proc run_corner {deck corner dir} {
        set dir [file normalize $dir]
        file mkdir $dir
        set wrapper [file join $dir devices_$corner.sp]
        set fh [open $wrapper w]
        puts $fh "* device data at $corner"
        puts $fh ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $corner"
        puts $fh ".include [file normalize $deck]"
        close $fh
        # stderr apart, because its lines can land inside the rows
        set errors [file join $dir devices_$corner.err]
        # ngspice leaves a BSIM4 check file in its working folder
        set here [pwd]
        cd $dir
        set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $wrapper 2> $errors} out]
        cd $here
        if {$failed} {
            if {![string match "*row *" $out]} { error "ngspice failed at $corner: [string range $out end-400 end]" }
        }
        set fh [open $errors]; set messages [::read $fh]; close $fh
        foreach text [list $out $messages] {
            if {[regexp -line {^.*Error.*$} $text line]} { error "ngspice at $corner: $line" }
        }
        set rows {}
        foreach line [split $out \n] {
            if {![string match "row *" $line]} continue
            lappend rows [list $corner {*}[lrange $line 1 end]]
        }
        return $rows
    }

    proc write {deck out dir} {
        variable corners
        file mkdir $dir
        set rows {}
        foreach corner $corners { lappend rows {*}[run_corner $deck $corner $dir] }
        set table [parse_rows $rows]
        set fh [open $out w]
        variable columns
        puts $fh "# written by sizing/devices.tcl from tests/cases/devices.sp, one ngspice run a corner"
        puts $fh "# [join $columns]"
        foreach row $rows { puts $fh $row }
        close $fh
        return [dict size $table]
    }

    # rows to a dict keyed {corner device temp vsb}; every row and every key of the grid must be there
    proc parse_rows {rows} {
        variable corners; variable devices; variable temps; variable vsbs; variable columns
        set table {}
        foreach row $rows {
            if {[llength $row] != [llength $columns]} { error "device data: a row has [llength $row] fields, not [llength $columns]: '$row'" }
            lassign $row corner device temp vsb
            foreach value [lrange $row 2 end] {
                if {![string is double -strict $value]} { error "device data: '$value' is not a number in '$row'" }
            }
            set key [list $corner $device [expr {int($temp)}] [format %.2f $vsb]]
            if {[dict exists $table $key]} { error "device data: '$key' appears twice" }
            dict set table $key [lrange $row 4 end]
        }
        foreach corner $corners {
            foreach device $devices {
                foreach temp $temps {
                    foreach vsb $vsbs {
                        set key [list $corner $device $temp [format %.2f $vsb]]
                        if {![dict exists $table $key]} { error "device data: no row for $key" }
                    }
                }
            }
        }
        return $table
    }

    proc read {path} {
        if {![file exists $path]} { error "device data: no file $path" }
        set fh [open $path]; set text [::read $fh]; close $fh
        set rows {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[catch {llength $line}]} { error "device data: '$line' is no list" }
            lappend rows $line
        }
        if {![llength $rows]} { error "device data: $path holds no row" }
        return [parse_rows $rows]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "devices.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        puts "[sizing::devices::write [file join $root tests cases devices.sp] [file join $root tests cases devices.txt] \
            [file join $root build sizing]] rows"
    } err]} { puts stderr "devices.tcl: $err"; exit 1 }
}
