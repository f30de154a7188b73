source [file join $::root tests bench.tcl]
package require math::statistics

set ::noise_dir [file join $::scratch noise]
file mkdir $::noise_dir

# the noise bench's point
set ::noise_process tt
set ::noise_temp 16.85
set ::noise_vdd 1.2

proc noise_write {name text} {
    set path [file join $::noise_dir $name]
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# the .param lines of benches/noise.sp as a dict, numbers with their SPICE suffix
proc noise_bench_params {} {
    set fh [open [file join $::root benches noise.sp]]; set lines [split [read $fh] \n]; close $fh
    set text ""
    set open 0
    foreach line $lines {
        if {[regexp {^\.param\s(.*)$} $line -> rest]} {
            append text " $rest"
            set open 1
        } elseif {$open && [regexp {^\+(.*)$} $line -> rest]} {
            append text " $rest"
        } else {
            set open 0
        }
    }
    set out {}
    foreach {-> key value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} $text] { dict set out $key $value }
    return $out
}

proc noise_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa suffix] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * ($suffix eq "" ? 1.0 : [dict get $scales $suffix])}]
    }
    error "noise: '$text' is not a number"
}

# noise_density, noise_shape and noise_step of the bench, and the rms its formula gives, in SI units
proc noise_bench {} {
    set params [noise_bench_params]
    set out {}
    foreach key {noise_density noise_shape noise_step} {
        if {![dict exists $params $key]} { error "noise: benches/noise.sp sets no $key" }
        dict set out $key [noise_number [dict get $params $key]]
    }
    set formula "{sqrt(noise_shape*noise_density/(2*noise_step))}"
    if {![dict exists $params noise_rms] || [dict get $params noise_rms] ne $formula} {
        error "noise: benches/noise.sp does not set noise_rms=$formula"
    }
    set power [expr {[dict get $out noise_shape] * [dict get $out noise_density]}]
    dict set out noise_rms [expr {sqrt($power / (2.0 * [dict get $out noise_step]))}]
    return $out
}

# rows of numbers written by wrdata, each of COUNT columns
proc noise_read_rows {path count} {
    if {![file exists $path]} { error "noise: no file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $count} { error "noise: cannot read '$line' in $path" }
        foreach field $line {
            if {![string is double -strict $field]} { error "noise: cannot read '$line' in $path" }
        }
        lappend rows $line
    }
    if {![llength $rows]} { error "noise: $path holds no row" }
    return $rows
}

# {frequency_hz density_v2_hz} points from a spectrum of frequency, onoise and inoise rows; WHICH is output,
# input or gain (output over input, squared)
proc noise_spectrum {rows which} {
    set out {}
    set last 0.0
    foreach row $rows {
        lassign $row f onoise inoise
        if {$f <= $last} { error "noise: frequency $f Hz does not rise" }
        if {$onoise <= 0 || $inoise <= 0} { error "noise: a density at $f Hz is not positive" }
        set last $f
        switch -- $which {
            output { lappend out [list $f [expr {$onoise * $onoise}]] }
            input { lappend out [list $f [expr {$inoise * $inoise}]] }
            gain { lappend out [list $f [expr {($onoise / $inoise) ** 2}]] }
            default { error "noise: no spectrum '$which'" }
        }
    }
    return $out
}

proc noise_sinc4 {x} {
    if {$x == 0} { return 1.0 }
    set p [expr {acos(-1) * $x}]
    return [expr {(sin($p) / $p) ** 4}]
}

# Integral of a density over its points, times sinc^4(f STEP), trnoise's own shape (STEP 0 leaves it out). The
# density is a power law between points, as ngspice takes it for its own total; Simpson's rule in log frequency
# inside each interval.
proc noise_integral {points step} {
    if {[llength $points] < 2} { error "noise: [llength $points] points, at least two are needed" }
    set total 0.0
    set parts 16
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a f0 s0
        lassign $b f1 s1
        set span [expr {log($f1 / $f0)}]
        set slope [expr {log($s1 / $s0) / $span}]
        set sum 0.0
        for {set i 0} {$i <= $parts} {incr i} {
            set u [expr {$span * $i / $parts}]
            set f [expr {$f0 * exp($u)}]
            set value [expr {$s0 * exp($slope * $u) * $f * [noise_sinc4 [expr {$f * $step}]]}]
            set weight [expr {$i == 0 || $i == $parts ? 1 : ($i % 2 ? 4 : 2)}]
            set sum [expr {$sum + $weight * $value}]
        }
        set total [expr {$total + $sum * $span / $parts / 3.0}]
    }
    return $total
}

# trnoise alone, 1 V a sample every 50 ps, read 4 times a step
proc noise_source_deck {} {
    set out "* trnoise alone\nvnoise in 0 dc 0 trnoise(1 50p 0 0)\nrload in 0 1k\n.control\nset num_threads = 1\n"
    append out "tran 12.5p 4u 0 12.5p\nlinearize v(in)\nset wr_singlescale\nwrdata source.txt v(in)\n.endc\n.end\n"
    return $out
}

# The bench's rms rests on this: independent samples of variance NA^2, joined by straight lines, have the
# one-sided density 2 NA^2 step sinc^4(f step), so the variance is NA^2 at a sample, 0.625 NA^2 a quarter step
# on and 0.5 NA^2 half way. A source that held each sample would read 1 everywhere. Each band is 5 standard
# deviations of the variance estimator for the 80,000 reads of each phase.
test noise-trnoise-source {trnoise's variance at its samples, a quarter and half a step on, and three quarters
    on, is 1, 0.625, 0.5 and 0.625 of NA^2; neighbouring samples are uncorrelated} -body {
    set dir [file join $::noise_dir source]
    file delete [file join $dir source.txt]
    sizing::spice::simulate [noise_source_deck] $dir source {}
    set phases {0 {} 1 {} 2 {} 3 {}}
    set i 0
    foreach row [noise_read_rows [file join $dir source.txt] 2] {
        dict lappend phases [expr {$i % 4}] [lindex $row 1]
        incr i
    }
    set out {}
    foreach phase {0 1 2 3} expected {1.0 0.625 0.5 0.625} {
        set values [dict get $phases $phase]
        set band [expr {5.0 * sqrt(2.0 / ([llength $values] - 1))}]
        set ratio [expr {[math::statistics::var $values] / $expected}]
        lappend out [expr {abs($ratio - 1.0) <= $band ? 1 : "phase $phase: ratio $ratio outside 1 +/- $band"}]
    }
    set samples [dict get $phases 0]
    set mean [math::statistics::mean $samples]
    set product 0.0
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        set product [expr {$product + ($a - $mean) * ($b - $mean)}]
    }
    set lag1 [expr {$product / ([llength $samples] - 1) / [math::statistics::var $samples]}]
    lappend out [expr {abs($lag1) <= 5.0 / sqrt([llength $samples]) ? 1 : "lag-1 correlation $lag1"}]
} -result {1 1 1 1 1}

test noise-integral-flat {a flat density times sinc^4(f 50 ps) from 1 MHz to 1 THz integrates to 1/(3 step),
    within 0.1 %} -body {
    set points {}
    for {set i 0} {$i <= 300} {incr i} { lappend points [list [expr {1e6 * 10 ** ($i / 50.0)}] 1.0] }
    set ratio [expr {[noise_integral $points 50e-12] * 3 * 50e-12}]
    expr {abs($ratio - 1.0) < 1e-3 ? 1 : "ratio $ratio"}
} -result 1

test noise-integral-pole {one pole at 4 GHz, no sinc, from 1 MHz to 1 THz: fc (atan(fb / fc) - atan(fa / fc)),
    within 0.1 %} -body {
    set fc 4e9
    set points {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {1e6 * 10 ** ($i / 50.0)}]
        lappend points [list $f [expr {1.0 / (1.0 + ($f / $fc) ** 2)}]]
    }
    set exact [expr {$fc * (atan(1e12 / $fc) - atan(1e6 / $fc))}]
    set ratio [expr {[noise_integral $points 0] / $exact}]
    expr {abs($ratio - 1.0) < 1e-3 ? 1 : "ratio $ratio"}
} -result 1

test noise-spectrum-garbled {a missing file, a line that is not three numbers, a frequency that does not rise
    and a density that is not positive fail} -body {
    set garbled [noise_write garbled.txt " 1.0e6 4.2e-9 4.2e-9\n 1.1e6 4.2e-9 high\n"]
    list [refuses {noise_read_rows [file join $::noise_dir missing.txt] 3} "noise: no file*"] \
        [refuses {noise_read_rows $garbled 3} "noise: cannot read*"] \
        [refuses {noise_spectrum {{1e7 1e-9 1e-9} {1e6 1e-9 1e-9}} output} "*does not rise*"] \
        [refuses {noise_spectrum {{1e6 0 1e-9} {1e7 1e-9 1e-9}} gain} "*not positive*"]
} -result {1 1 1 1}

# S1's gate level in track
proc noise_track {} {
    if {![info exists ::noise_track]} {
        set ::noise_track [track_boost $::noise_process $::noise_temp $::noise_vdd [file join $::noise_dir track]]
    }
    return $::noise_track
}

# One run of the static track case with the bench's trnoise sources: the density referred to each input, the
# shape factor that the bench's noise_shape should hold, ngspice's own .noise total, and the held samples.
proc noise_static {} {
    if {![info exists ::noise_static]} {
        set track [noise_track]
        set bench [noise_bench]
        set vgatep [expr {[dict get $track gate_p_v] + [dict get $track input_p_v]}]
        set vgaten [expr {[dict get $track gate_n_v] + [dict get $track input_n_v]}]
        set params [list vdd $::noise_vdd vcm $::sampler::params::vcm vgatep $vgatep vgaten $vgaten \
            noise_rms [dict get $bench noise_rms] noise_step [dict get $bench noise_step]]
        set dir [file join $::noise_dir static]
        foreach name {noise_p.txt noise_n.txt static.txt} { file delete [file join $dir $name] }
        set deck [case_deck noise_static.sp $::noise_process $::noise_temp $params]
        set figures [sizing::spice::simulate $deck $dir noise_static {onoise_total_v}]
        set rows_p [noise_read_rows [file join $dir noise_p.txt] 3]
        set rows_n [noise_read_rows [file join $dir noise_n.txt] 3]

        # the white density in series with each input that gives the same output at 1 MHz:
        # S (|H_p|^2 + |H_n|^2) = onoise^2, where inoise = onoise / |H|
        set input_p [lindex [noise_spectrum $rows_p input] 0 1]
        set input_n [lindex [noise_spectrum $rows_n input] 0 1]
        set density [expr {1.0 / (1.0 / $input_p + 1.0 / $input_n)}]

        set step [dict get $bench noise_step]
        set total [expr {[dict get $figures onoise_total_v] ** 2}]
        set shaped [expr {[noise_integral [noise_spectrum $rows_p gain] $step]
            + [noise_integral [noise_spectrum $rows_n gain] $step]}]
        set rms2 [expr {$total / (2.0 * $step * $shaped)}]

        set held {}
        foreach row [noise_read_rows [file join $dir static.txt] 2] {
            lassign $row t value
            if {$t >= 10e-9} { lappend held $value }
        }
        set ::noise_static [dict create density $density shape [expr {2.0 * $step * $rms2 / $density}] \
            total $total integral [noise_integral [noise_spectrum $rows_p output] 0] \
            output_p [noise_spectrum $rows_p output] output_n [noise_spectrum $rows_n output] held $held]
    }
    return $::noise_static
}

test noise-integral-ngspice {the integral of the static case's output density equals ngspice's own onoise_total
    squared within 1 %, and both noise runs give the same output density} -body {
    set static [noise_static]
    set ratio [expr {[dict get $static integral] / [dict get $static total]}]
    set same 1
    foreach a [dict get $static output_p] b [dict get $static output_n] {
        if {abs([lindex $a 1] / [lindex $b 1] - 1.0) > 1e-6} { set same "output differs at [lindex $a 0] Hz" }
    }
    list [expr {abs($ratio - 1.0) < 0.01 ? 1 : "ratio $ratio"}] $same
} -result {1 1}

test noise-density {noise_density and noise_shape in benches/noise.sp equal those of the static track case's
    .noise run at tt 16.85 C 1.2 V, within 0.5 %} -body {
    set static [noise_static]
    set bench [noise_bench]
    puts [format "noise-density: density %.4e V^2/Hz (bench %.4e), shape %.4f (bench %.4f), .noise total %.2f uV" \
        [dict get $static density] [dict get $bench noise_density] [dict get $static shape] \
        [dict get $bench noise_shape] [expr {sqrt([dict get $static total]) * 1e6}]]
    set out {}
    foreach {key bench_key} {density noise_density shape noise_shape} {
        set ratio [expr {[dict get $bench $bench_key] / [dict get $static $key]}]
        lappend out [expr {abs($ratio - 1.0) <= 0.005 ? 1 : "$bench_key over the static case's is $ratio"}]
    }
    set out
} -result {1 1}

# ngspice's trnoise does not repeat from run to run, so the held variance is a fresh draw each time: the band is
# 5 standard deviations of the variance estimator, sqrt(2 / (N - 1)), for the N samples. They lie 250 ps apart,
# several times the track time constant and trnoise's 2 steps, so they are independent, which their lag-1
# correlation, within 5 / sqrt(N) of 0, confirms.
test noise-trnoise-static {the bench's trnoise sources in the static track case give a held differential
    variance within 5 sigma of the .noise integral} -body {
    set static [noise_static]
    set held [dict get $static held]
    set count [llength $held]
    set variance [math::statistics::var $held]
    set mean [math::statistics::mean $held]
    set product 0.0
    foreach a [lrange $held 0 end-1] b [lrange $held 1 end] {
        set product [expr {$product + ($a - $mean) * ($b - $mean)}]
    }
    set lag1 [expr {$product / ($count - 1) / $variance}]
    set band [expr {5.0 * sqrt(2.0 / ($count - 1))}]
    set ratio [expr {$variance / [dict get $static total]}]
    puts [format "noise-trnoise-static: %d samples, held %.2f uV against .noise %.2f uV, variance ratio %.4f\
        (band %.4f), lag-1 correlation %.4f" $count [expr {sqrt($variance) * 1e6}] \
        [expr {sqrt([dict get $static total]) * 1e6}] $ratio $band $lag1]
    list [expr {$count >= 5000}] [expr {abs($ratio - 1.0) <= $band ? 1 : "ratio $ratio outside 1 +/- $band"}] \
        [expr {abs($lag1) <= 5.0 / sqrt($count) ? 1 : "lag-1 correlation $lag1"}]
} -result {1 1 1}

# noise.tcl on synthetic files

set ::noise_period 40e-9
set ::noise_pi [expr {acos(-1)}]

# Writes noise.txt into a scratch folder NAME and returns the folder. The file holds the bench's clock and a known
# input of -amplitude on each side whose sign changes every cycle, and the outputs hold the offset plus -gain
# times the known input plus VALUES, 5 ns into each hold after -warmup cycles held at 1 V (which must not count).
# -inputs replaces the known input of each sample after the warm-up, and -moved {K V} starts the track phase of
# sample K at V. -exact 1 writes 17 digits and centres both differences on 0 V, so that the script reads back
# each output and known input exactly. Columns in an order of our own, with one the script ignores.
proc noise_synthetic {name values args} {
    set options [dict merge {-gain -0.86 -amplitude 0.01 -warmup 4 -offset 0.5 -inputs {} -moved {} -exact 0} $args]
    if {[dict get $options -exact]} {
        lassign {%.16e 0.0 0.0} form out_mid source_mid
    } else {
        lassign {%.8e 0.1 0.2} form out_mid source_mid
    }
    set warmup [dict get $options -warmup]
    set amplitude [dict get $options -amplitude]
    set inputs {}
    for {set k 0} {$k < $warmup + [llength $values]} {incr k} {
        lappend inputs [expr {$k % 2 ? 2.0 * $amplitude : -2.0 * $amplitude}]
    }
    if {[llength [dict get $options -inputs]]} {
        set inputs [concat [lrange $inputs 0 [expr {$warmup - 1}]] [dict get $options -inputs]]
    }
    set moved [dict get $options -moved]

    set dir [file join $::noise_dir $name]
    file mkdir $dir
    set lines [list " time voutn sourcen clk extra voutp sourcep"]
    set k 0
    foreach value [concat [lrepeat $warmup 1.0] $values] input $inputs {
        set start [expr {$k * $::noise_period}]
        set output [expr {$k < $warmup ? 1.0 : [dict get $options -offset] + [dict get $options -gain] * $input + $value}]
        foreach {t clk held} [list 0 0 0 50e-12 1.2 0 20e-9 1.2 0 20.05e-9 0 0 21e-9 0 1 39.9e-9 0 1] {
            set level $input
            if {[llength $moved] && [lindex $moved 0] == $k - $warmup && $t < 20e-9} { set level [lindex $moved 1] }
            set out [expr {$held ? $output : 0.0}]
            lappend lines [format " [join [lrepeat 7 $form] { }]" [expr {$start + $t}] [expr {$out_mid - $out / 2}] \
                [expr {$source_mid - $level / 2}] $clk 0.0 [expr {$out_mid + $out / 2}] [expr {$source_mid + $level / 2}]]
        }
        incr k
    }
    set fh [open [file join $dir noise.txt] w]; puts $fh [join $lines \n]; close $fh
    return $dir
}

proc noise_post {dir} {
    set status 0
    set errors [file join $::noise_dir [file tail $dir].err]
    if {[catch {exec env SIGNOFF_DIR=$dir tclsh [file join $::root benches noise.tcl] 2> $errors} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "noise.tcl did not run: $out" }
        set status [lindex $code 2]
    }
    set fh [open $errors]; set message [read $fh]; close $fh
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return [list $status $figures $message]
}

# the figures of a run that must pass
proc noise_figures {dir} {
    lassign [noise_post $dir] status figures message
    if {$status} { error "noise.tcl failed on [file tail $dir]: $message" }
    return $figures
}

# COUNT gaussian values of standard deviation SIGMA, from a fixed seed
proc noise_gaussian {count sigma} {
    expr {srand(7)}
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        set u [expr {1.0 - rand()}]
        lappend out [expr {$sigma * sqrt(-2.0 * log($u)) * cos(2.0 * $::noise_pi * rand())}]
    }
    return $out
}

# COUNT values of +D, +D, -D, -D and so on: no mean and nothing in step with the known input
proc noise_pattern {count d} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out [expr {$i % 4 < 2 ? $d : -$d}] }
    return $out
}

# Wilson and Hilferty's chi-square quantile, for z the standard normal quantile
proc noise_wilson_hilferty {degrees z} {
    set a [expr {2.0 / (9.0 * $degrees)}]
    return [expr {$degrees * (1.0 - $a + $z * sqrt($a)) ** 3}]
}

# the 95 % interval about VALUE for DEGREES, with the gain's relative standard error SHARE folded in on a log scale
proc noise_interval {value degrees share} {
    set z 1.959964
    set below [expr {0.5 * log([noise_wilson_hilferty $degrees $z] / $degrees)}]
    set above [expr {0.5 * log($degrees / [noise_wilson_hilferty $degrees -$z])}]
    set spread [expr {$z * $share}]
    return [list [expr {$value * exp(-sqrt($below ** 2 + $spread ** 2))}] \
        [expr {$value * exp(sqrt($above ** 2 + $spread ** 2))}]]
}

# the known inputs of COUNT samples after the warm-up, as noise_synthetic writes them
proc noise_inputs {count amplitude {warmup 4}} {
    set out {}
    for {set k $warmup} {$k < $warmup + $count} {incr k} { lappend out [expr {$k % 2 ? 2.0 * $amplitude : -2.0 * $amplitude}] }
    return $out
}

test noise-post-deviation {300 uV of gaussian noise at the input through a gain of -0.86 on a 0.5 V offset: vn_uv
    is the residual's standard deviation about tcllib's least-squares line over its slope, vn_output_uv the
    residual's own, noise_gain the slope, and 300 uV lies inside vn_low_uv to vn_high_uv} -body {
    set noise [noise_gaussian 256 300e-6]
    set values {}
    foreach n $noise { lappend values [expr {-0.86 * $n}] }
    set figures [noise_figures [noise_synthetic gaussian $values]]
    set inputs [noise_inputs 256 0.01]
    set outputs {}
    foreach x $inputs value $values { lappend outputs [expr {0.5 - 0.86 * $x + $value}] }
    lassign [math::statistics::linear-model $inputs $outputs 1] intercept slope residual
    set input_uv [expr {$residual / abs($slope) * 1e6}]
    list [expr {abs([dict get $figures vn_uv] - $input_uv) < 0.01 ? 1 : "vn_uv [dict get $figures vn_uv], not $input_uv"}] \
        [expr {abs([dict get $figures vn_output_uv] - $residual * 1e6) < 0.01 ? 1 : "vn_output_uv [dict get $figures vn_output_uv], not [expr {$residual * 1e6}]"}] \
        [expr {abs([dict get $figures noise_gain] - $slope) < 1e-5 ? 1 : "noise_gain [dict get $figures noise_gain], not $slope"}] \
        [expr {[dict get $figures vn_low_uv] < 300 && [dict get $figures vn_high_uv] > 300}] \
        [dict get $figures vn_samples]
} -result {1 1 1 1 256}

# The gain's standard error is g sigma / sqrt(sum x^2) = 0.86 x 300 uV / 0.32 V = 0.8 mV at -0.86, and the
# standard deviation's spread is sigma / sqrt(2 x 254) = 13.3 uV: each band is 5 of these.
test noise-post-gains {the same 300 uV of input noise through gains of -0.86, -0.5 and +0.86 gives the same vn_uv
    within 0.01 uV and vn_low_uv and vn_high_uv within 0.02 uV; noise_gain lies within 5 standard errors of each
    gain, vn_uv within 5 sigma of 300 uV, 300 uV inside the interval, and vn_output_uv scales with the gain} -body {
    set noise [noise_gaussian 256 300e-6]
    set out {}
    set first {}
    foreach gain {-0.86 -0.5 0.86} {
        set values {}
        foreach n $noise { lappend values [expr {$gain * $n}] }
        set figures [noise_figures [noise_synthetic gain$gain $values -gain $gain]]
        set error [expr {abs($gain) * 300e-6 / sqrt(256 * 0.02 ** 2)}]
        set spread [expr {300.0 / sqrt(2 * 254)}]
        set row {}
        lappend row [expr {abs([dict get $figures noise_gain] - $gain) <= 5 * $error ? 1 : "noise_gain [dict get $figures noise_gain]"}]
        lappend row [expr {abs([dict get $figures vn_uv] - 300) <= 5 * $spread ? 1 : "vn_uv [dict get $figures vn_uv]"}]
        lappend row [expr {[dict get $figures vn_low_uv] < 300 && 300 < [dict get $figures vn_high_uv]}]
        set ratio [expr {[dict get $figures vn_output_uv] / [dict get $figures vn_uv] / abs([dict get $figures noise_gain])}]
        lappend row [expr {abs($ratio - 1.0) < 1e-4 ? 1 : "vn_output_uv over vn_uv is $ratio of the gain"}]
        if {$first eq ""} {
            set first $figures
        } else {
            foreach {key band} {vn_uv 0.0101 vn_low_uv 0.0201 vn_high_uv 0.0201} {
                set change [expr {abs([dict get $figures $key] - [dict get $first $key])}]
                lappend row [expr {$change <= $band ? 1 : "$key [dict get $figures $key] against [dict get $first $key]"}]
            }
        }
        lappend out $row
    }
    set out
} -result {{1 1 1 1} {1 1 1 1 1 1 1} {1 1 1 1 1 1 1}}

test noise-post-interval {the interval of 256 samples is s sqrt(254 / chi2) at 97.5 % and 2.5 %, within 0.05 % of
    Wilson and Hilferty's quantiles with the gain's error folded in, the mean and the gain each taking a degree of
    freedom; and the chi-square quantiles of tables for 100 degrees, 74.222 and 129.561, through tcllib's
    distribution} -body {
    set figures [noise_figures [noise_synthetic pattern [noise_pattern 256 200e-6] -gain -0.5]]
    set s [dict get $figures vn_uv]
    set share [expr {200e-6 * sqrt(256.0 / 254) / (0.5 * sqrt(256 * 0.02 ** 2))}]
    lassign [noise_interval $s 254 $share] low high
    list [expr {abs($s / (2 * 200 * sqrt(256.0 / 254)) - 1.0) < 1e-5 ? 1 : "vn_uv $s"}] \
        [expr {abs([dict get $figures vn_low_uv] / $low - 1.0) < 5e-4 ? 1 : "low [dict get $figures vn_low_uv], not $low"}] \
        [expr {abs([dict get $figures vn_high_uv] / $high - 1.0) < 5e-4 ? 1 : "high [dict get $figures vn_high_uv], not $high"}] \
        [format %.4f [math::statistics::cdf-chisquare 100 74.222]] [format %.4f [math::statistics::cdf-chisquare 100 129.561]]
} -result {1 1 1 0.0250 0.9750}

# At 0.2 mV on each side the gain's relative standard error is 6.3 %, which widens the upper end from +9.2 % to
# +16.5 %.
test noise-post-gain-error {with a small known input the gain's own error widens vn_low_uv and vn_high_uv as
    the quadrature sum on a log scale, within 0.05 %, and by more than a tenth over the chi-square interval
    alone} -body {
    set figures [noise_figures [noise_synthetic small [noise_pattern 256 200e-6] -gain -0.5 -amplitude 0.2e-3]]
    set s [dict get $figures vn_uv]
    set share [expr {200e-6 * sqrt(256.0 / 254) / (0.5 * sqrt(256 * 0.4e-3 ** 2))}]
    lassign [noise_interval $s 254 $share] low high
    lassign [noise_interval $s 254 0] low_alone high_alone
    list [expr {abs([dict get $figures vn_low_uv] / $low - 1.0) < 5e-4 ? 1 : "low [dict get $figures vn_low_uv], not $low"}] \
        [expr {abs([dict get $figures vn_high_uv] / $high - 1.0) < 5e-4 ? 1 : "high [dict get $figures vn_high_uv], not $high"}] \
        [expr {($high - $s) > 1.1 * ($high_alone - $s) && ($s - $low) > 1.1 * ($s - $low_alone)}]
} -result {1 1 1}

test noise-post-gain-limit {a gain whose standard error is 9 % of it passes, 11 % and a zero gain fail as near
    zero} -body {
    set values [noise_pattern 256 200e-6]
    set out {}
    foreach share {0.09 0.11 zero} {
        if {$share eq "zero"} {
            set gain 0.0
        } else {
            set gain [expr {-200e-6 * sqrt(256.0 / 254) / (sqrt(256 * 0.4e-3 ** 2) * $share)}]
        }
        lassign [noise_post [noise_synthetic share$share $values -gain $gain -amplitude 0.2e-3]] status figures message
        lappend out [expr {$status == 0 ? 0 : [string match "*near zero*" $message] ? 1 : $message}]
    }
    set out
} -result {0 1 1}

test noise-post-least-deviation {a residual of 12 nV passes and one of 8 nV fails as no noise} -body {
    set out {}
    foreach d {12e-9 8e-9} {
        lassign [noise_post [noise_synthetic least$d [noise_pattern 256 $d]]] status figures message
        lappend out [expr {$status == 0 ? 0 : [string match "*do not vary*" $message] ? 1 : $message}]
    }
    set out
} -result {0 1}

# noise.tcl's procs without its main call, in an interpreter of their own
proc noise_script {} {
    if {![info exists ::noise_interp]} {
        set path [file join $::root benches noise.tcl]
        set fh [open $path]; set text [read $fh]; close $fh
        set at [string first "\nif \{\[catch \{noise::main\}" $text]
        if {$at < 0} { error "no main call in benches/noise.tcl" }
        set ::noise_interp [interp create]
        $::noise_interp eval [list info script $path]
        $::noise_interp eval [string range $text 0 $at]
    }
    return $::noise_interp
}

# the residual deviation that noise.tcl's fit computes, V, with its least deviation set to 0 in its interpreter
proc noise_deviation {inputs outputs} {
    set script [noise_script]
    set kept [$script eval {set noise::least_deviation_v}]
    $script eval {set noise::least_deviation_v 0.0}
    set rc [catch {$script eval [list noise::fit $inputs $outputs]} fit]
    $script eval [list set noise::least_deviation_v $kept]
    if {$rc} { error $fit }
    return [dict get $fit deviation]
}

# Outputs of 256 samples of a known input of 0.1 uV a side through a gain of -0.86, plus +D, +D, -D, -D, whose
# residual deviation as noise.tcl computes it is TARGET. The first output is moved towards it, by single ulps
# once near, until the deviation lands on TARGET; at 0.18 uV about 11 of the output's ulps make one of the
# deviation's.
proc noise_outputs_at {target} {
    set inputs [noise_inputs 256 1e-7]
    set d [expr {$target * sqrt(254.0 / 256.0)}]
    set outputs [lmap x $inputs v [noise_pattern 256 $d] { expr {-0.86 * $x + $v} }]
    for {set i 0} {$i < 400} {incr i} {
        set deviation [noise_deviation $inputs $outputs]
        if {$deviation == $target} { return $outputs }
        set y [lindex $outputs 0]
        set ulp [expr {pow(2, floor(log(abs($y)) / log(2)) - 52)}]
        set step [expr {($target - $deviation) * 254.0 * $target / $d}]
        if {abs($step) < 64 * $ulp} { set step [expr {$step < 0 ? -$ulp : $ulp}] }
        lset outputs 0 [expr {$y + $step}]
    }
    error "no output moves the deviation onto $target V"
}

# fit fails only under least_deviation_v, so a deviation of the limit itself passes: the limit is the least
# deviation taken as noise, as 128 samples, the least count, pass. The outputs are written whole (gain and
# offset 0).
test noise-post-least-deviation-limit {a residual deviation one ulp under least_deviation_v fails as no noise;
    one of exactly the limit, checked with the script's own arithmetic, and one ulp over pass} -body {
    set limit [[noise_script] eval {set noise::least_deviation_v}]
    set ulp [expr {pow(2, floor(log($limit) / log(2)) - 52)}]
    set out {}
    foreach {name target} [list under [expr {$limit - $ulp}] at $limit over [expr {$limit + $ulp}]] {
        set dir [noise_synthetic deviation_$name [noise_outputs_at $target] -gain 0.0 -offset 0.0 -amplitude 1e-7 \
            -exact 1]
        set script [noise_script]
        lassign [$script eval [list noise::samples [$script eval [list noise::read_table [file join $dir noise.txt]]]]] \
            starts inputs outputs
        if {[noise_deviation $inputs $outputs] != $target} { error "the $name case's file does not read back at $target V" }
        lassign [noise_post $dir] status figures message
        lappend out [expr {$status == 0 ? 0 : [string match "*do not vary*" $message] ? 1 : $message}]
    }
    set out
} -result {1 0 0}

test noise-post-short-hold {a clock that rises again 0.5 ns into the hold of sample 40, before its read, fails} -body {
    set dir [noise_synthetic short_hold [noise_gaussian 256 300e-6]]
    set path [file join $dir noise.txt]
    set fh [open $path]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set row [lsearch -exact -index 0 $lines [format %.8e [expr {44 * $::noise_period + 21e-9}]]]
    if {$row < 0} { error "no row 21 ns into cycle 44" }
    lset lines $row [lreplace [lindex $lines $row] 3 3 1.20000000e+00]
    set fh [open $path w]; puts $fh [join $lines \n]; close $fh
    lassign [noise_post $dir] status figures message
    expr {$status != 0 && [string match "*ends at * s, before its read 5e-9 s into it*" $message] ? 1 : \
        "status $status: $message"}
} -result 1

test noise-post-known-input {a known input that does not alternate, that is zero, whose level is 2 % off in one
    sample or that moves by 2 % in one track phase fails; 0.5 % off or moving passes} -body {
    set values [noise_gaussian 256 300e-6]
    set inputs [noise_inputs 256 0.01]
    set cases [list same [list -inputs [lreplace $inputs 100 100 [expr {-[lindex $inputs 100]}]]] "*does not alternate*" \
        zero [list -inputs [lrepeat 256 0.0]] "*zero at every*" \
        level2 [list -inputs [lreplace $inputs 50 50 [expr {0.98 * [lindex $inputs 50]}]]] "*not within 1 %*" \
        level05 [list -inputs [lreplace $inputs 50 50 [expr {0.995 * [lindex $inputs 50]}]]] "" \
        moved2 [list -moved [list 60 [expr {0.98 * [lindex $inputs 60]}]]] "*moves*during its track phase*" \
        moved05 [list -moved [list 60 [expr {0.995 * [lindex $inputs 60]}]]] ""]
    set out {}
    foreach {name options pattern} $cases {
        lassign [noise_post [noise_synthetic input$name $values {*}$options]] status figures message
        if {$pattern eq ""} {
            lappend out [expr {$status == 0 ? 0 : $message}]
        } else {
            lappend out [expr {$status != 0 && [string match $pattern $message] ? 1 : "status $status: $message"}]
        }
    }
    set out
} -result {1 1 1 0 1 0}

test noise-post-counts {127 samples fail and 128 pass; 256 pass and 257 fail} -body {
    set out {}
    foreach count {127 128 256 257} {
        lassign [noise_post [noise_synthetic count$count [noise_gaussian $count 300e-6]]] status figures message
        lappend out $status
    }
    set out
} -result {1 0 0 1}

test noise-post-garbled {a missing file, a garbled line, a missing output or known-input column and samples that
    do not vary each exit non-zero with a message} -body {
    set missing [file join $::noise_dir missing]
    file mkdir $missing
    set garbled [noise_synthetic garbled [noise_gaussian 256 300e-6]]
    set fh [open [file join $garbled noise.txt]]; set lines [split [read $fh] \n]; close $fh
    lset lines 40 " 1.2e-07 0.1 0.21 nan 0.0 0.1 0.19"
    set fh [open [file join $garbled noise.txt] w]; puts $fh [join $lines \n]; close $fh
    set columns {}
    foreach {name from to} {nooutput voutp vout_p noinput sourcen source_n} {
        set dir [noise_synthetic $name [noise_gaussian 256 300e-6]]
        set fh [open [file join $dir noise.txt]]; set text [read $fh]; close $fh
        set fh [open [file join $dir noise.txt] w]; puts -nonewline $fh [string map [list $from $to] $text]; close $fh
        lappend columns $dir
    }
    lassign $columns nooutput noinput
    set flat [noise_synthetic flat [lrepeat 256 0.0]]
    set out {}
    foreach {dir pattern} [list $missing "*no *noise.txt*" $garbled "*line 41 is garbled*" \
            $nooutput "*no column voutp*" $noinput "*no column sourcen*" $flat "*do not vary*"] {
        lassign [noise_post $dir] status figures message
        lappend out [expr {$status != 0 && [string match $pattern $message] ? 1 : "status $status: $message"}]
    }
    set out
} -result {1 1 1 1 1}
