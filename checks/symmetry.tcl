source [file join [file dirname [file normalize [info script]]] parasitics.tcl]

namespace eval symmetry {
    # Net names in signoff's flat extraction of the sampler, where a subcell's net x1/n is x1_n. {LEFT RIGHT}
    # compares the two nets' wiring capacitance, {PHASE LEFT RIGHT} the coupling of PHASE onto each of the two.
    variable pairs {
        {vinp vinn}
        {tp tn}
        {voutp voutn}
        {xbootp_g xbootn_g}
        {xbootp_ct xbootn_ct}
        {early voutp voutn}
        {earlyb voutp voutn}
        {hold voutp voutn}
        {reset voutp voutn}
        {clk voutp voutn}
    }

    # greatest difference, in percent of the larger side
    variable limit_pct 2.0

    # capacitors of a flat netlist: one subcircuit, closed by .ends
    proc capacitors {path} {
        set text [parasitics::read_file $path]
        set subcircuits [regexp -all -line -nocase {^\.subckt\s} $text]
        if {!$subcircuits} { error "$path holds no .subckt" }
        if {$subcircuits > 1} { error "$path holds $subcircuits subcircuits, not one flat netlist" }
        if {![regexp -line -nocase {^\.ends(\s|$)} $text]} { error "$path has no .ends, so it may be cut short" }
        if {[catch {parasitics::capacitors $text} caps]} { error "$path: $caps" }
        return $caps
    }

    # One row a pair: name, the two labels, left and right F, and whether it is a coupling. A net that no
    # capacitor touches is missing, because its figures would read as zero.
    proc figures {caps pairs} {
        set totals [parasitics::totals $caps]
        set missing {}
        foreach entry $pairs {
            if {[llength $entry] ni {2 3}} { error "pair '$entry' is neither {LEFT RIGHT} nor {PHASE LEFT RIGHT}" }
            foreach net $entry {
                if {![dict exists $totals $net] && $net ni $missing} { lappend missing $net }
            }
        }
        if {[llength $missing] == 1} { error "no capacitor touches net $missing" }
        if {[llength $missing]} { error "no capacitor touches nets [join $missing {, }]" }

        set rows {}
        foreach entry $pairs {
            if {[llength $entry] == 2} {
                lassign $entry left right
                lappend rows [list $left/$right $left $right [dict get $totals $left] [dict get $totals $right] 0]
            } else {
                lassign $entry phase left right
                lappend rows [list $phase:$left/$right "onto $left" "onto $right" \
                    [coupling $caps $phase $left] [coupling $caps $phase $right] 1]
            }
        }
        return $rows
    }

    proc coupling {caps a b} {
        set pair [lsort [list $a $b]]
        return [expr {[dict exists $caps $pair] ? [dict get $caps $pair] : 0.0}]
    }

    proc difference_pct {left right} {
        set larger [expr {max(abs($left), abs($right))}]
        if {$larger == 0} { return 0.0 }
        return [expr {100.0 * abs($left - $right) / $larger}]
    }

    # prints the table, a line for each pair past the limit and the verdict; returns the exit status
    proc report {rows} {
        variable limit_pct
        puts [format "%-24s %10s %10s %9s %9s" pair left_fF right_fF diff_pct diff_aF]
        set failures {}
        foreach row $rows {
            lassign $row name left_label right_label left right coupled
            set pct [difference_pct $left $right]
            set apart_aF [expr {abs($left - $right) * 1e18}]
            set line [format "%-24s %10.4f %10.4f %9.2f" $name [expr {$left * 1e15}] [expr {$right * 1e15}] $pct]
            if {$coupled} { append line [format " %9.2f" $apart_aF] }
            puts $line
            if {$pct > $limit_pct} {
                set figures [format "%s %.4f fF, %s %.4f fF" $left_label [expr {$left * 1e15}] $right_label \
                    [expr {$right * 1e15}]]
                if {$coupled} { append figures [format ", %.2f aF apart" $apart_aF] }
                lappend failures [format "symmetry: %s differs by %.2f %% (%s)" $name $pct $figures]
            }
        }
        foreach line $failures { puts $line }
        if {[llength $failures]} {
            puts "symmetry: failed ([llength $failures] of [llength $rows] pairs differ by more than $limit_pct %)"
            return 1
        }
        puts "symmetry: passed ([llength $rows] pairs)"
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts "symmetry: failed (usage: tclsh checks/symmetry.tcl NETLIST)"
        exit 2
    }
    if {[catch {symmetry::figures [symmetry::capacitors [lindex $argv 0]] $symmetry::pairs} rows]} {
        puts "symmetry: failed ($rows)"
        exit 2
    }
    if {[catch {symmetry::report $rows} status]} {
        puts "symmetry: failed ($status)"
        exit 2
    }
    exit $status
}
