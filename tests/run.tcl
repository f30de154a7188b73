package require tcltest 2
namespace import ::tcltest::*

set ::test_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::test_dir]
cd $::root
configure -verbose {error} -testdir $::test_dir
if {$argc > 0} { configure -match [lindex $argv 0] }

# scratch folder, kept with KEEP_TEST_DIR
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] edels-tests-[pid]]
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
foreach f [lsort [glob -directory $::test_dir *.test]] {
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

# listed misses
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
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
foreach n $misses {
    if {$n ni $::failed_names} { puts "note: $n is listed in tests/misses.txt but did not fail in this run" }
}
if {![info exists ::env(KEEP_TEST_DIR)]} { file delete -force $::scratch }
if {[llength $unlisted]} { puts "unlisted failures: [join $unlisted {, }]" }
if {$passed + $failed == 0} { puts "run.tcl: no test ran" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || $passed + $failed == 0 ? 1 : 0}]
