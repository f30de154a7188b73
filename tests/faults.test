foreach patch [lsort [glob -nocomplain -directory [file join $::root tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]
    test fault-$name-says-deliberate "$name: the patch's first line says it is a deliberate test bug" -body {
        set fh [open $patch]; set first [gets $fh]; close $fh
        string match -nocase "*deliberate test bug*" $first
    } -result 1

    test fault-$name-applies "$name: the patch applies to the tree with patch -p1 (dry run)" -body {
        set rc [catch {exec patch -p1 --dry-run -s -d $::root < $patch 2>@1} out]
        expr {$rc == 0 && ![string match "*offset*" $out] && ![string match "*fuzz*" $out] ? 1 : $out}
    } -result 1

    test fault-$name-listed "$name: the patch is a \[\[fault\]\] entry of signoff/sampler.toml" -body {
        set fh [open [file join $::root signoff sampler.toml]]; set toml [read $fh]; close $fh
        string match "*patch = \"tests/faults/[file tail $patch]\"*" $toml
    } -result 1
}
