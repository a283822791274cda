# ---------------------------------------------------------------------------
# all.tcl: runs every tcltest file inside batch Magic
# ---------------------------------------------------------------------------
#
# A failing case listed as tests:miss:NAME in signoff/pending is reported
# and counted but does not fail the run; a listed case that passes does,
# so that its row is removed.

# Magic's interpreter lacks the clock ensemble that tcltest calls, though
# its subcommands are there; the ensemble is made again from them.
if {[info commands ::clock] eq ""} {
    set map {}
    foreach sub {add clicks format microseconds milliseconds scan seconds} {
        lappend map $sub ::tcl::clock::$sub
    }
    namespace ensemble create -command ::clock -map $map
}

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set auto_path [linsert $auto_path 0 $root]
file mkdir [file join $root build tests tcltest]

# case results, from tcltest's own counters around each case
set results [dict create]
proc caseEnter {command op} {
    set ::before [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed) \
        $::tcltest::numTests(Skipped)]
}
proc caseLeave {command code result op} {
    lassign $::before passed failed skipped
    set name [lindex $command 1]
    if {$::tcltest::numTests(Failed) > $failed} {
        dict set ::results $name failed
    } elseif {$::tcltest::numTests(Passed) > $passed} {
        dict set ::results $name passed
    } elseif {$::tcltest::numTests(Skipped) > $skipped} {
        dict set ::results $name skipped
    }
}
trace add execution ::tcltest::test enter caseEnter
trace add execution ::tcltest::test leave caseLeave

proc listedMisses {file} {
    set misses {}
    set in [open $file]
    foreach line [split [read $in] \n] {
        if {[regexp {^tests:miss:(\S+)\s} "$line " -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    close $in
    return $misses
}

configure -testdir [file join $root tests] -singleproc 1 \
    -tmpdir [file join $root build tests tcltest] -verbose {body error}
# RP_TESTS picks test files while working, e.g. RP_TESTS=geometry.test
if {[info exists env(RP_TESTS)]} {
    configure -file $env(RP_TESTS)
}
runAllTests

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

set passed 0
set failed {}
set skipped {}
dict for {name state} $results {
    switch -- $state {
        passed  { incr passed }
        failed  { lappend failed $name }
        skipped { lappend skipped $name }
    }
}
set misses [listedMisses [file join $root signoff pending]]
set status 0
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name (tests:miss:$name in signoff/pending)"
    } else {
        puts "FAILED: $name"
        set status 1
    }
}
foreach name $misses {
    if {[dict exists $results $name] && [dict get $results $name] eq "passed"} {
        puts "listed miss $name passes now: remove its row from signoff/pending"
        set status 1
    }
}
foreach name $skipped {
    puts "SKIPPED: $name (a skipped case fails the run)"
    set status 1
}
if {![dict size $results]} {
    puts "no test case ran"
    set status 1
}
set out [open [file join $root build tests counts] w]
puts $out "$passed [llength $failed]"
close $out
set out [open [file join $root build tests status] w]
puts $out $status
close $out
puts "tcltest: $passed passed, [llength $failed] failed"
exit $status
