package require tcltest 2
namespace import ::tcltest::*

set ::test_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::test_dir]
set ::start_dir [pwd]
cd $::root

# child: runs the files given in this process, then prints its result line
if {[lindex $argv 0] eq "-child"} {
    lassign $argv flag ::scratch match
    fconfigure stdout -buffering line
    configure -verbose {error} -testdir $::test_dir
    if {$match ne ""} { configure -match $match }
    file mkdir $::scratch

    set ::failed_names {}
    # tcltest keeps only counts, so failing names are recorded here
    rename ::tcltest::test ::tcltest::test_orig
    proc ::tcltest::test {name args} {
        set before $::tcltest::numTests(Failed)
        uplevel 1 [list ::tcltest::test_orig $name {*}$args]
        if {$::tcltest::numTests(Failed) > $before} { lappend ::failed_names $name }
    }
    # The import made above still points at the renamed command, so it is made again.
    namespace import -force ::tcltest::test

    source [file join $::test_dir helpers.tcl]
    # Test bodies run at the global level, so the variables that one file leaves behind are unset before the next.
    foreach f [lrange $argv 3 end] {
        set ::globals_before [info globals]
        if {[catch {source $f} err]} {
            puts "run.tcl: $f did not load: $err"
            incr ::tcltest::numTests(Failed)
            lappend ::failed_names "load:[file tail $f]"
        }
        foreach name [info globals] {
            if {$name ni $::globals_before && $name ne "globals_before"} { unset -nocomplain ::$name }
        }
    }
    # on a line of its own, after whatever a test printed without a newline
    puts "\n[string trim "run.tcl result: $::tcltest::numTests(Passed) $::tcltest::numTests(Failed) $::failed_names"]"
    exit 0
}

# arguments: a name ending in .test is a file of tests/, any other a pattern of test names
set files {}
set patterns {}
foreach arg $argv {
    if {![string match *.test $arg]} { lappend patterns {*}$arg; continue }
    set path [file join $::test_dir [file tail $arg]]
    set given [file dirname [file normalize [file join $::start_dir $arg]]]
    if {([file dirname $arg] ne "." && $given ne $::test_dir) || ![file exists $path]} {
        puts "run.tcl: no test file $arg in [file join [file tail $::root] tests]"
        exit 1
    }
    if {$path ni $files} { lappend files $path }
}
set whole [expr {![llength $files] && ![llength $patterns]}]
if {![llength $files]} { set files [lsort [glob -directory $::test_dir *.test]] }

# files at once: TEST_JOBS, else the cores this process may use
if {[info exists ::env(TEST_JOBS)]} {
    set jobs $::env(TEST_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "run.tcl: TEST_JOBS is '$jobs', not a whole number of 1 or more"
        exit 1
    }
} elseif {[catch {exec nproc} jobs] || ![string is integer -strict $jobs] || $jobs < 1} {
    puts "run.tcl: nproc gave no core count, so one file runs at a time"
    set jobs 1
}

# scratch folder, one subfolder a file, kept with KEEP_TEST_DIR
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] edels-tests-[pid]]
file mkdir $::scratch

set ::passed 0
set ::failed 0
set ::failed_names {}
set ::waiting $files
set ::running 0

proc start_next {} {
    set file [lindex $::waiting 0]
    set ::waiting [lrange $::waiting 1 end]
    set dir [file join $::scratch [file rootname [file tail $file]]]
    set command [list [info nameofexecutable] [file join $::test_dir run.tcl] -child $dir $::patterns $file]
    set fh [open |[concat $command [list 2>@1]] r]
    fconfigure $fh -blocking 0
    set ::output($fh) ""
    set ::started($fh) [clock milliseconds]
    fileevent $fh readable [list child_read $fh $file]
    incr ::running
}

proc child_read {fh file} {
    append ::output($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set status [catch {close $fh} message options]
    set seconds [expr {([clock milliseconds] - $::started($fh)) / 1000.0}]
    set out $::output($fh)
    unset ::output($fh) ::started($fh)
    set name [file join tests [file tail $file]]

    # The child's exit status and its result line both have to be there; anything else fails the file.
    set ending ""
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set ending "exit [lindex $code 2]" }
            CHILDKILLED { set ending "killed by [lindex $code 2]" }
            default { set ending $message }
        }
    }
    set lines [split [string trimright $out \n] \n]
    set at [lsearch -regexp -all $lines {^run\.tcl result: \d+ \d+( |$)}]
    set result ""
    if {[llength $at]} {
        set result [lindex $lines [lindex $at end]]
        set lines [lreplace $lines [lindex $at end] [lindex $at end]]
    }
    set passed 0
    set failed 0
    if {[regexp {^run\.tcl result: (\d+) (\d+) ?(.*)$} $result -> passed failed names]} {
        lappend ::failed_names {*}$names
    } elseif {$ending eq ""} {
        set ending "exit 0"
    }
    if {$ending ne ""} {
        lappend lines "run.tcl: $name ended without its result line ($ending)"
        incr failed
        lappend ::failed_names "ended:[file tail $file]"
    }
    incr ::passed $passed
    incr ::failed $failed
    set block [string trimright [join $lines \n]]
    if {$block ne ""} { puts $block }
    puts "$name: $passed passed, $failed failed, [format %.1f $seconds] s"
    flush stdout

    incr ::running -1
    if {[llength $::waiting]} { start_next } elseif {!$::running} { set ::all_done 1 }
}

fconfigure stdout -buffering line
puts "run.tcl: [llength $files] test [expr {[llength $files] == 1 ? "file" : "files"}], $jobs at a time"
while {$::running < $jobs && [llength $::waiting]} { start_next }
vwait ::all_done

# listed misses
set misses {}
set fh [open [file join $::test_dir misses.txt]]
foreach line [split [read $fh] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
}
close $fh
set unlisted {}
foreach n $::failed_names {
    if {$n in $misses} { puts "listed miss: $n (tests/misses.txt)" } else { lappend unlisted $n }
}
foreach n [expr {$whole ? $misses : {}}] {
    if {$n ni $::failed_names} { puts "note: $n is listed in tests/misses.txt but did not fail in this run" }
}
if {[info exists ::env(KEEP_TEST_DIR)]} {
    puts "run.tcl: scratch folders kept in $::scratch"
} else {
    file delete -force $::scratch
}
if {[llength $unlisted]} { puts "unlisted failures: [join $unlisted {, }]" }
if {$::passed + $::failed == 0} { puts "run.tcl: no test ran" }
puts "$::passed passed, $::failed failed"
exit [expr {[llength $unlisted] || $::passed + $::failed == 0 ? 1 : 0}]
