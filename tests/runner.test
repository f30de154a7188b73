# a copy of the runner in DIR with the test files TESTS, a dict of name and text
proc runner_setup {dir tests misses} {
    file delete -force $dir
    file mkdir [file join $dir tests]
    foreach f {run.tcl helpers.tcl} { file copy -force [file join $::test_dir $f] [file join $dir tests $f] }
    file link -symbolic [file join $dir prims] [file join $::root prims]
    dict for {name body} $tests {
        set fh [open [file join $dir tests $name.test] w]; puts $fh $body; close $fh
    }
    set fh [open [file join $dir tests misses.txt] w]; puts $fh $misses; close $fh
}

# runs such a copy with ARGUMENTS, from DIR and with TEST_JOBS set to JOBS
proc runner_copy {dir tests misses {arguments {}} {jobs 2}} {
    runner_setup $dir $tests $misses
    set here [pwd]
    cd $dir
    set rc [catch {exec env TEST_JOBS=$jobs TMPDIR=$dir tclsh [file join tests run.tcl] {*}$arguments 2>@1} out]
    cd $here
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

# parallel runs
set ::runner_two {
    one {test one-good {} -body {expr 1} -result 1
         test one-bad {} -body {expr 1} -result 2}
    two {test two-good {} -body {expr 1} -result 1
         test two-bad {} -body {expr 1} -result 2}
}

foreach {order files} {one-two {one.test tests/two.test} two-one {tests/two.test one.test}} {
    test runner-parallel-two-failures-$order "a failure in each of two files run at once, listed $order, fails the run and names both" -body {
        lassign [runner_copy [file join $::scratch runner-two-$order] $::runner_two "" $files] rc last out
        list $rc $last [regexp {unlisted failures: (one-bad, two-bad|two-bad, one-bad)\n} $out] \
            [regexp -line {^tests/one\.test: 1 passed, 1 failed, \d+\.\d s$} $out] \
            [regexp -line {^tests/two\.test: 1 passed, 1 failed, \d+\.\d s$} $out]
    } -result {1 {2 passed, 2 failed} 1 1 1}
}

test runner-parallel-listed-miss {a listed miss in one of three files run at once does not fail the run} -body {
    lassign [runner_copy [file join $::scratch runner-parallel-miss] \
        {one {test one-good {} -body {expr 1} -result 1}
         two {test two-good {} -body {expr 1} -result 1
              test two-bad {} -body {expr 1} -result 2}
         three {test three-good {} -body {expr 1} -result 1}} "two-bad the reason" {} 3] rc last out
    list $rc $last [string match "*listed miss: two-bad*" $out] [string match "*unlisted*" $out]
} -result {0 {3 passed, 1 failed} 1 0}

test runner-parallel-broken-file {a file that does not load among good ones fails the run} -body {
    lassign [runner_copy [file join $::scratch runner-parallel-load] \
        {one {test one-good {} -body {expr 1} -result 1}
         two {error "a file that stops half way"}
         three {test three-good {} -body {expr 1} -result 1}} "" {} 3] rc last out
    list $rc $last [string match "*unlisted failures: load:two.test*" $out]
} -result {1 {2 passed, 1 failed} 1}

test runner-child-exit {a file that ends its process before the result line counts as a failure, not a pass} -body {
    lassign [runner_copy [file join $::scratch runner-exit] \
        {one {test one-good {} -body {expr 1} -result 1}
         two {exit 0
              test two-good {} -body {expr 1} -result 1}} ""] rc last out
    list $rc $last [string match "*tests/two.test ended without its result line (exit 0)*" $out] \
        [string match "*unlisted failures: ended:two.test*" $out]
} -result {1 {1 passed, 1 failed} 1 1}

test runner-child-killed {a file whose process is killed counts as a failure} -body {
    lassign [runner_copy [file join $::scratch runner-killed] \
        {one {test one-good {} -body {expr 1} -result 1
              exec kill -KILL [pid]}} ""] rc last out
    list $rc $last [string match "*tests/one.test ended without its result line (killed by SIGKILL)*" $out]
} -result {1 {0 passed, 1 failed} 1}

test runner-filter-and-files {a name pattern with file names runs only the matching tests of those files} -body {
    lassign [runner_copy [file join $::scratch runner-filter] $::runner_two "" {*-good one.test}] rc last out
    list $rc $last [string match "*tests/two.test*" $out]
} -result {0 {1 passed, 0 failed} 0}

test runner-file-missing {a file name that is not in tests/ fails the run} -body {
    lassign [runner_copy [file join $::scratch runner-nofile] $::runner_two "" {one.test nothing.test}] rc last out
    list $rc $last
} -result {1 {run.tcl: no test file nothing.test in runner-nofile/tests}}

test runner-jobs-garbled {a TEST_JOBS that is no whole number of 1 or more fails the run} -body {
    set out {}
    foreach jobs {0 two} {
        lappend out [lrange [runner_copy [file join $::scratch runner-jobs] $::runner_two "" {} $jobs] 0 1]
    }
    set out
} -result {{1 {run.tcl: TEST_JOBS is '0', not a whole number of 1 or more}} {1 {run.tcl: TEST_JOBS is 'two', not a whole number of 1 or more}}}

test runner-blocks-apart {the output of two files that print while both run comes out as one block a file} -body {
    lassign [runner_copy [file join $::scratch runner-blocks] \
        {one {puts "one first"; after 400; puts "one second"
              test one-good {} -body {expr 1} -result 1}
         two {after 200; puts "two first"; after 400; puts "two second"
              test two-good {} -body {expr 1} -result 1}} ""] rc last out
    list $rc $last [string match "*one first\none second\ntests/one.test: *" $out] \
        [string match "*two first\ntwo second\ntests/two.test: *" $out]
} -result {0 {2 passed, 0 failed} 1 1}

test runner-one-process-globals {a child given two files unsets the globals of the first before the second} -body {
    set dir [file join $::scratch runner-child]
    runner_setup $dir {one {test left {} -body {array set count {a 1}; expr 1} -result 1}
                       two {test loop {} -body {foreach count {1 2} {}; set count} -result 2}} ""
    set rc [catch {exec tclsh [file join $dir tests run.tcl] -child [file join $dir scratch] {} \
        [file join $dir tests one.test] [file join $dir tests two.test] 2>@1} out]
    list $rc [lindex [split [string trim $out] \n] end]
} -result {0 {run.tcl result: 2 0}}

# the extraction helper and its lock, on a scratch root
proc extract_root {dir cells} {
    file delete -force $dir
    foreach cell $cells {
        foreach path [list build/mag/$cell.mag build/spice/$cell.spice] {
            file mkdir [file dirname [file join $dir $path]]
            set fh [open [file join $dir $path] w]; puts $fh "* $cell"; close $fh
        }
    }
    return $dir
}

# runs SCRIPT with ::root set to ROOT and PATH to PATH
proc with_root {root path script} {
    set saved [list $::root $::env(PATH)]
    set ::root $root
    set ::env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        lassign $saved ::root ::env(PATH)
    }
}

test runner-extract-not-built {an extraction whose layout is not built fails} -body {
    set fake [extract_root [file join $::scratch extract-none] {}]
    with_root $fake $::env(PATH) { refuses {extracted caparray_mid} "*build/mag/caparray_mid.mag is not built (make views)*" }
} -result 1

test runner-extract-no-tool {a missing extraction with no signoff on the PATH fails} -body {
    set fake [extract_root [file join $::scratch extract-tool] {cell_a}]
    set empty [file join $::scratch extract-empty-path]
    file mkdir $empty
    with_root $fake $empty { refuses {extracted cell_a} "*signoff extract cell_a failed*" }
} -result 1

test runner-extract-failed {an extraction that signoff refuses fails} -body {
    set fake [extract_root [file join $::scratch extract-failed] {cell_a}]
    with_root $fake $::env(PATH) { refuses {extracted cell_a} "*signoff extract cell_a failed*" }
} -result 1

test runner-extract-age {an extraction one second older than its layout or netlist is made again, one as new is not} -body {
    set fake [extract_root [file join $::scratch extract-age] {cell_a}]
    set empty [file join $::scratch extract-empty-path]
    file mkdir $empty
    set made [file join $fake build extracted cell_a.spice]
    file mkdir [file dirname $made]
    set fh [open $made w]; puts $fh "* extracted"; close $fh
    set out {}
    foreach {mag spice} {0 0 1 0 0 1} {
        set now [clock seconds]
        file mtime $made $now
        file mtime [file join $fake build mag cell_a.mag] [expr {$now + $mag}]
        file mtime [file join $fake build spice cell_a.spice] [expr {$now + $spice}]
        with_root $fake $empty { lappend out [expr {[catch {extracted cell_a} message] ? "made again" : "fresh"}] }
    }
    set out
} -result {fresh {made again} {made again}}

test runner-lock-ended {a lock left by a process that has ended fails at once and names it} -body {
    set lock [file join $::scratch lock-ended lock]
    file mkdir [file dirname $lock]
    set gone [exec sh -c {echo $$}]
    set fh [open $lock w]; puts $fh $gone; close $fh
    refuses {locked $lock 600 {expr 1}} "*held by process $gone, which has ended*"
} -result 1

test runner-lock-held {a lock that is not freed fails after the bounded waits} -body {
    set lock [file join $::scratch lock-held lock]
    file mkdir [file dirname $lock]
    set fh [open $lock w]; puts $fh [pid]; close $fh
    refuses {locked $lock 2 {expr 1}} "*was not freed after 2 waits of 0.5 s (held by process '[pid]')*"
} -result 1

test runner-lock-error {a script that fails inside the lock frees it and fails} -body {
    set lock [file join $::scratch lock-error lock]
    list [refuses {locked $lock 2 {error "inside"}} "inside"] [file exists $lock] [locked $lock 2 {expr 2}]
} -result {1 0 2}

test runner-lock-apart {two processes that take one lock at once hold it one after the other} -body {
    set dir [file join $::scratch lock-apart]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir hold.tcl]
    set fh [open $script w]
    puts $fh [list set ::root $::root]
    puts $fh [list source [file join $::test_dir helpers.tcl]]
    puts $fh {locked [lindex $argv 0] 20 {
        set log [open [lindex $argv 1] a]; puts $log "in [pid]"; close $log
        after 400
        set log [open [lindex $argv 1] a]; puts $log "out [pid]"; close $log
    }}
    close $fh
    set lock [file join $dir lock]
    set log [file join $dir log]
    set children [lmap k {1 2} { open |[list tclsh $script $lock $log 2>@1] r }]
    set pids [lsort [concat {*}[lmap fh $children { pid $fh }]]]
    set ends [lmap fh $children { read $fh; catch {close $fh} }]
    set fh [open $log]; set lines [split [string trim [read $fh]] \n]; close $fh
    set pairs [lmap {a b} $lines { expr {[lindex $a 0] eq "in" && $b eq "out [lindex $a 1]"} }]
    list $ends [llength $lines] $pairs [expr {[lsort [lmap {a b} $lines { lindex $a 1 }]] eq $pids}] [file exists $lock]
} -result {{0 0} 4 {1 1} 1 0}

test runner-no-newline {a file whose last output has no newline still gives its result} -body {
    lassign [runner_copy [file join $::scratch runner-newline] \
        {one {test one-good {} -body {expr 1} -result 1
              puts -nonewline "half a line"}} ""] rc last out
    list $rc $last [string match "*half a line\ntests/one.test: 1 passed, 0 failed, *" $out]
} -result {0 {1 passed, 0 failed} 1}
