source [file join $::root checks parasitics.tcl]

# exit status and output lines of checks/symmetry.tcl on PATH (none when PATH is empty)
proc symmetry_run {{path ""}} {
    set given [expr {$path eq "" ? {} : [list $path]}]
    set rc [catch {exec tclsh [file join $::root checks symmetry.tcl] {*}$given 2>@1} out options]
    set status 0
    if {$rc} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "symmetry.tcl did not run: $out" }
        set status [lindex $code 2]
        # exec adds this line of its own
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $status [split $out \n]]
}

proc symmetry_case {name} { return [file join $::root tests cases symmetry_$name.spice] }

# the row of PAIR in the table, as a list of words
proc symmetry_row {lines pair} {
    set found [lsearch -inline -index 0 [lmap line $lines { regexp -all -inline {\S+} $line }] $pair]
    if {![llength $found]} { error "no row for $pair" }
    return $found
}

# exit status, the lines that name a pair past the limit, and the last line
proc symmetry_verdict {name} {
    lassign [symmetry_run [symmetry_case $name]] status lines
    return [symmetry_summary $status $lines]
}

proc symmetry_summary {status lines} {
    list $status [lsearch -all -inline $lines "symmetry: *differs by*"] [lindex $lines end]
}

# netlists
test symmetry-equal {every pair equal passes, a coupling of zero on both sides included} -body {
    symmetry_verdict equal
} -result {0 {} {symmetry: passed (10 pairs)}}

test symmetry-pieces {the pieces of a net are summed, ground counts as another net, and the 5 fF between two
    pieces of vinp and of vinn is left out} -body {
    lassign [symmetry_run [symmetry_case equal]] status lines
    list [symmetry_row $lines vinp/vinn] [symmetry_row $lines voutp/voutn]
} -result {{vinp/vinn 3.0000 3.0000 0.00} {voutp/voutn 1.3800 1.3800 0.00}}

test symmetry-coupling-rows {a coupling row gives both sides in fF and their difference in aF} -body {
    lassign [symmetry_run [symmetry_case equal]] status lines
    list [symmetry_row $lines early:voutp/voutn] [symmetry_row $lines clk:voutp/voutn]
} -result {{early:voutp/voutn 0.0400 0.0400 0.00 0.00} {clk:voutp/voutn 0.0000 0.0000 0.00 0.00}}

set ::symmetry_failed_one {symmetry: failed (1 of 10 pairs differ by more than 2.0 %)}

test symmetry-left-larger {vinp 10 % over vinn fails, naming the pair and both figures} -body {
    symmetry_verdict left
} -result [list 1 {{symmetry: vinp/vinn differs by 9.09 % (vinp 3.3000 fF, vinn 3.0000 fF)}} $::symmetry_failed_one]

test symmetry-right-larger {vinn 10 % over vinp fails in the same way} -body {
    symmetry_verdict right
} -result [list 1 {{symmetry: vinp/vinn differs by 9.09 % (vinp 3.0000 fF, vinn 3.3000 fF)}} $::symmetry_failed_one]

test symmetry-just-past {tn 2.01 % under tp fails} -body {
    symmetry_verdict past
} -result [list 1 {{symmetry: tp/tn differs by 2.01 % (tp 10.0000 fF, tn 9.7990 fF)}} $::symmetry_failed_one]

test symmetry-just-inside {tn 1.99 % under tp passes} -body {
    lassign [symmetry_run [symmetry_case inside]] status lines
    list $status [symmetry_row $lines tp/tn] [lindex $lines end]
} -result {0 {tp/tn 10.0000 9.8010 1.99} {symmetry: passed (10 pairs)}}

test symmetry-coupling-past {early 2.25 % less onto voutn and hold 4.76 % more onto voutn fail with the aF
    between the sides, earlyb 1.96 % less passes} -body {
    lassign [symmetry_run [symmetry_case coupling]] status lines
    list {*}[symmetry_summary $status $lines] [symmetry_row $lines earlyb:voutp/voutn]
} -result [list 1 [list \
    {symmetry: early:voutp/voutn differs by 2.25 % (onto voutp 0.0400 fF, onto voutn 0.0391 fF, 0.90 aF apart)} \
    {symmetry: hold:voutp/voutn differs by 4.76 % (onto voutp 0.0100 fF, onto voutn 0.0105 fF, 0.50 aF apart)}] \
    {symmetry: failed (2 of 10 pairs differ by more than 2.0 %)} {earlyb:voutp/voutn 0.0250 0.0245 1.96 0.49}]

# inputs that cannot be read
test symmetry-missing-net {a netlist in which xbootn_g has another name fails with exit 2, naming the net} -body {
    symmetry_verdict missing
} -result {2 {} {symmetry: failed (no capacitor touches net xbootn_g)}}

test symmetry-missing-phase {a phase net that no capacitor touches fails with exit 2, not as a coupling of zero} -body {
    symmetry_verdict missing_phase
} -result {2 {} {symmetry: failed (no capacitor touches net clk)}}

foreach {name message} {
    garbled "*line 4 is no two-terminal capacitor: 'Cw1 vinn vss')"
    badvalue "*line 4: '1e-15x' is not a SPICE number)"
    empty "*holds no .subckt)"
    nosubckt "*holds no .subckt)"
    cut "*has no .ends, so it may be cut short)"
    two "*holds 2 subcircuits, not one flat netlist)"
} {
    test symmetry-refuses-$name "the $name case fails with exit 2 and says why" -body {
        lassign [symmetry_run [symmetry_case $name]] status lines
        list $status [string match "symmetry: failed ($message" [lindex $lines end]] [llength $lines]
    } -result {2 1 1}
}

test symmetry-no-file {a netlist that does not exist fails with exit 2} -body {
    lassign [symmetry_run [file join $::scratch symmetry_none.spice]] status lines
    list $status [string match "symmetry: failed (cannot read *symmetry_none.spice)" [lindex $lines end]]
} -result {2 1}

test symmetry-no-argument {no netlist named fails with exit 2} -body {
    symmetry_run
} -result {2 {{symmetry: failed (usage: tclsh checks/symmetry.tcl NETLIST)}}}

# signoff's extraction of bootswitch
# signoff's own bootswitch.wiring_fF was 99.50049 fF in the report of a partial run of the short form in the main
# checkout (build/signoff/sampler-short/report.json, 2026-12-20 13:10 UTC). A fresh report needs a run of the
# whole configuration, so the reader's sum is held to that figure within 1 %. The netlist holds no capacitor
# inside one net (read here at 99.5005 fF either way), so the reader's sum is the sum of every capacitor.
test symmetry-bootswitch-total {the capacitors of the extracted bootswitch, and half of all nets' totals, sum to
    signoff's 99.50 fF within 1 %} -body {
    set caps [parasitics::capacitors [parasitics::read_file [lindex [extracted bootswitch] 0]]]
    set sum 0.0
    dict for {pair c} $caps { set sum [expr {$sum + $c}] }
    set totals 0.0
    dict for {net c} [parasitics::totals $caps] { set totals [expr {$totals + $c}] }
    lmap figure [list $sum [expr {$totals / 2}]] {
        expr {abs($figure * 1e15 / 99.50049 - 1) <= 0.01 ? "agree" : "[format %.3f [expr {$figure * 1e15}]] fF"}
    }
} -result {agree agree}

test symmetry-bootswitch-not-sampler {the extracted bootswitch lacks the sampler's nets and fails with exit 2} -body {
    lassign [symmetry_run [lindex [extracted bootswitch] 0]] status lines
    list $status [lindex $lines end]
} -result {2 {symmetry: failed (no capacitor touches nets vinp, vinn, tp, tn, voutp, voutn, xbootp_g, xbootn_g, xbootp_ct, xbootn_ct, early, earlyb, reset, clk)}}
