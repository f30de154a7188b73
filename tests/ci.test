# The fake PATH holds neither the missing tool nor make, so a check that let it through could not start the
# tests again.
proc fake_path {dir tools} {
    file mkdir $dir
    foreach t $tools {
        set real [auto_execok $t]
        if {$real eq ""} { error "no $t on this machine's PATH" }
        file link -symbolic [file join $dir $t] [lindex $real 0]
    }
    return $dir
}

foreach gone {netgen signoff openvaf} {
    test ci-run-missing-$gone ".ci/run stops with a clear line when $gone is missing" -body {
        set keep {bash tclsh magic netgen ngspice openvaf signoff dirname cat date mktemp rm grep tee}
        set dir [fake_path [file join $::scratch path-no-$gone] [lsearch -all -inline -not -exact $keep $gone]]
        set rc [catch {exec env PATH=$dir bash [file join $::root .ci run] < /dev/null 2>@1} out]
        list $rc [string match "*$gone is not installed or not on PATH*" $out]
    } -result {1 1}
}
