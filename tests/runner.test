proc runner_copy {dir tests misses} {
    file mkdir [file join $dir tests]
    foreach f {run.tcl helpers.tcl} { file copy -force [file join $::test_dir $f] [file join $dir tests $f] }
    file link -symbolic [file join $dir prims] [file join $::root prims]
    dict for {name body} $tests {
        set fh [open [file join $dir tests $name.test] w]; puts $fh $body; close $fh
    }
    set fh [open [file join $dir tests misses.txt] w]; puts $fh $misses; close $fh
    set rc [catch {exec tclsh [file join $dir tests run.tcl] 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc [lindex [split [string trim $out] \n] end] $out]
}

test runner-unlisted-failure {a failing test that is not listed makes the run exit non-zero and is named} -body {
    lassign [runner_copy [file join $::scratch runner-fail] \
        {one {test good {} -body {expr 1} -result 1
              test bad {} -body {expr 1} -result 2}} ""] rc last out
    list $rc $last [string match "*unlisted failures: bad*" $out]
} -result {1 {1 passed, 1 failed} 1}

test runner-listed-miss {a failing test listed in misses.txt is printed as a miss and does not fail the run} -body {
    lassign [runner_copy [file join $::scratch runner-miss] \
        {one {test good {} -body {expr 1} -result 1
              test bad {} -body {expr 1} -result 2}} "bad the reason"] rc last out
    list $rc $last [string match "*listed miss: bad*" $out]
} -result {0 {1 passed, 1 failed} 1}

test runner-broken-file {a test file that does not load fails the run} -body {
    lassign [runner_copy [file join $::scratch runner-load] {one {error "a file that stops half way"}} ""] rc last out
    list $rc [string match "*load:one.test*" $out]
} -result {1 1}

test runner-no-test {a run in which no test runs fails} -body {
    lassign [runner_copy [file join $::scratch runner-none] {one {set x 1}} ""] rc last out
    list $rc $last
} -result {1 {0 passed, 0 failed}}

test runner-globals-apart "an array that one test file leaves behind does not reach the next file" -body {
    lassign [runner_copy [file join $::scratch runner-globals] \
        {one {test left {} -body {array set count {a 1}; expr 1} -result 1}
         two {test loop {} -body {foreach count {1 2} {}; set count} -result 2}} ""] rc last out
    list $rc $last
} -result {0 {2 passed, 0 failed}}
