# ---------------------------------------------------------------------------
# all.tcl: runs every tcltest file inside batch Magic
# ---------------------------------------------------------------------------
#
# A failing case listed as tests:miss:NAME in signoff/pending is reported
# and counted but does not fail the run.  A listed case that passes fails
# it, so that its row is removed, and so does a row that names no case
# that ran.  Files chosen with RP_TESTS are a subset, which writes no
# counts and never passes.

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

# Test files are sourced at global level, so the run's own state lives in
# a namespace where a file's scratch variables cannot overwrite it.
namespace eval ::suite {
    variable root [pwd]

    # Every test file.  A file missing here, or one in tests/ that is not
    # listed, fails the run rather than being passed over.
    variable files {
        harness.test
        layout.test
        options.test
        netlist.test
        geometry.test
        switch_array.test
        matched.test
        dnw_nfet.test
        rungs.test
        passives.test
        noise_hand.test
        biasop_hand.test
        settle.test
        biasgen_hand.test
        shield_route.test
        floorplan.test
        check_layout.test
        sizes.test
        corners.test
        device_screen.test
    }

    variable results    [dict create]
    variable duplicates {}
    variable fileErrors {}
    variable cases      0
    variable before     {}
}
set auto_path [linsert $auto_path 0 $::suite::root]
file mkdir [file join $::suite::root build tests tcltest]
file delete [file join $::suite::root build tests counts] [file join $::suite::root build tests status]

# ---------------------------------------------------------------------------
# Case results, from tcltest's own counters around each case
# ---------------------------------------------------------------------------

proc ::suite::caseEnter {command op} {
    variable results
    variable duplicates
    variable cases
    variable before
    set name [lindex $command 1]
    if {[dict exists $results $name]} {
        lappend duplicates $name
    }
    incr cases
    set before [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed) \
        $::tcltest::numTests(Skipped)]
}

proc ::suite::caseLeave {command code result op} {
    variable results
    variable before
    lassign $before passed failed skipped
    set name [lindex $command 1]
    if {$::tcltest::numTests(Failed) > $failed} {
        set state failed
    } elseif {$::tcltest::numTests(Passed) > $passed} {
        set state passed
    } elseif {$::tcltest::numTests(Skipped) > $skipped} {
        set state skipped
    } else {
        set state "not run"
    }
    # a repeated name keeps its worst result
    if {![dict exists $results $name] || $state ne "passed"} {
        dict set results $name $state
    }
}
trace add execution ::tcltest::test enter ::suite::caseEnter
trace add execution ::tcltest::test leave ::suite::caseLeave

proc ::suite::listedMisses {file} {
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

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

configure -testdir [file join $::suite::root tests] \
    -tmpdir [file join $::suite::root build tests tcltest] -verbose {body error}

namespace eval ::suite {
    set onDisk [lmap file [glob -nocomplain -directory [file join $root tests] *.test] {
        file tail $file
    }]
    foreach file [lsort $onDisk] {
        if {$file ni $files} {
            lappend fileErrors "$file: in tests/ but not in the suite list of tests/all.tcl"
        }
    }
    foreach file $files {
        if {$file ni $onDisk} {
            lappend fileErrors "$file: listed in tests/all.tcl but missing"
        }
    }

    # RP_TESTS picks test files while working, e.g. RP_TESTS=geometry.test
    set subset [info exists ::env(RP_TESTS)]
    set chosen $files
    if {$subset} {
        set chosen {}
        foreach file $::env(RP_TESTS) {
            if {$file ni $files} {
                lappend fileErrors "RP_TESTS names $file, which is not in the suite"
            }
            lappend chosen $file
        }
    }
}

# Each file is sourced here, not by runAllTests, so that an error that
# stops a file is counted as a failure of that file.
set ::tcltest::testSingleFile false
foreach ::suite::file $::suite::chosen {
    namespace eval ::suite {
        set path [file join $root tests $file]
        if {![file isfile $path]} {
            continue
        }
        puts $file
        incr ::tcltest::numTestFiles
        set counted $cases
    }
    if {[catch {uplevel #0 [list source $::suite::path]} ::suite::message]} {
        namespace eval ::suite {
            puts "Test file error: $file: $message"
            lappend fileErrors "$file: stopped with an error: $message"
        }
    } elseif {$::suite::cases == $::suite::counted} {
        lappend ::suite::fileErrors "$::suite::file: ran no test case"
    }
}
cleanupTests 1

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

namespace eval ::suite {
    # Declared, because a test file may leave a global of the same name,
    # which an undeclared name in a namespace would write instead.
    variable name
    variable state
    foreach name {passed failed skipped unrun misses status badRows failures names out} {
        variable $name
    }
    set passed 0
    set failed {}
    set skipped {}
    set unrun {}
    dict for {name state} $results {
        switch -- $state {
            passed  { incr passed }
            failed  { lappend failed $name }
            skipped { lappend skipped $name }
            default { lappend unrun $name }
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

    # rows that excuse nothing
    set badRows {}
    foreach name $misses {
        if {[dict exists $results $name]} {
            if {[dict get $results $name] eq "passed"} {
                puts "listed miss $name passes now: remove its row from signoff/pending"
                lappend badRows $name
            }
        } elseif {$subset} {
            puts "listed miss $name: no case of that name ran in this subset, so its row is not judged"
        } else {
            puts "listed miss $name names no case that ran: correct or remove its row in signoff/pending"
            lappend badRows $name
        }
    }
    if {[llength $badRows]} {
        set status 1
    }

    foreach name $skipped {
        puts "SKIPPED: $name (a skipped case fails the run)"
        set status 1
    }
    foreach name $unrun {
        puts "NOT RUN: $name (tcltest counted it neither passed, failed nor skipped)"
        set status 1
    }
    set duplicates [lsort -unique $duplicates]
    foreach name $duplicates {
        puts "DUPLICATE: $name names more than one case; results are kept by name"
        set status 1
    }
    foreach message $fileErrors {
        puts "FILE ERROR: $message"
        set status 1
    }
    if {![dict size $results]} {
        puts "no test case ran"
        set status 1
    }

    # file errors, repeated names, unjudged cases and bad rows count as failures
    set failures [expr {[llength $failed] + [llength $skipped] + [llength $unrun]
        + [llength $duplicates] + [llength $fileErrors] + [llength $badRows]}]

    # A subset exits 2 when none of its cases failed, so that no caller can
    # take it for a pass of the suite.
    if {$subset} {
        set names [expr {[llength $chosen] ? [join $chosen ", "] : "no file"}]
        puts "subset of the suite ($names, [llength $chosen] of [llength $files] files):\
            $passed passed, $failures failed; not a verdict of the suite"
        if {$status == 0} {
            set status 2
        }
    } else {
        set out [open [file join $root build tests counts] w]
        puts $out "$passed $failures"
        close $out
        puts "tcltest: $passed passed, $failures failed"
    }
    set out [open [file join $root build tests status] w]
    puts $out $status
    close $out
}
exit $::suite::status
