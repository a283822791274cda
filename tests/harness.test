# ---------------------------------------------------------------------------
# harness.test: the suite's own count and the tests target
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ::harness {
    variable top     [pwd]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable base    [file join [pwd] build tests harness]
    variable suiteSize
    # cases' scratch, kept out of the global namespace
    variable root; variable files; variable status; variable lines
}

# Names of the suite's files, as tests/all.tcl lists them
proc ::harness::suite {} {
    variable top
    set in [open [file join $top tests all.tcl]]
    set text [read $in]
    close $in
    if {![regexp {\n\s*variable files \{([^\}]*)\}} $text -> files]} {
        error "tests/all.tcl: no suite list"
    }
    return [string trim $files]
}

proc ::harness::write {file text} {
    file mkdir [file dirname $file]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
}

# A test file with the given cases: {name passes?} pairs
proc ::harness::standIn {cases {tail ""}} {
    set text "package require tcltest\nnamespace import ::tcltest::*\n"
    foreach {name passes} $cases {
        append text "test $name {} -body {expr 1} -result $passes\n"
    }
    append text $tail
    append text "cleanupTests\n"
    return $text
}

# A copy of the project's all.tcl beside stand-in test files.  Every
# listed file passes one case unless `files` gives its text; a text of
# "" leaves the file out.
proc ::harness::root {name files {pending ""}} {
    variable top
    variable base
    set root [file join $base $name]
    file delete -force $root
    file mkdir [file join $root tests] [file join $root signoff]
    file copy [file join $top tests all.tcl] [file join $root tests all.tcl]
    foreach file [suite] {
        set text [standIn [list [file rootname $file]-ok 1]]
        if {[dict exists $files $file]} {
            set text [dict get $files $file]
        }
        if {$text ne ""} {
            write [file join $root tests $file] $text
        }
    }
    dict for {file text} $files {
        if {$file ni [suite]} {
            write [file join $root tests $file] $text
        }
    }
    write [file join $root signoff pending] $pending
    return $root
}

# Runs a command in DIR without the caller's RP_TESTS, with the variables
# of ENVIRONMENT set; {status lines}
proc ::harness::run {dir command {environment {}}} {
    set here [pwd]
    set names [lsort -unique [list RP_TESTS {*}[dict keys $environment]]]
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
    array set ::env $environment
    cd $dir
    try {
        set status 0
        try {
            set output [exec {*}$command 2>@1]
        } trap CHILDSTATUS {output options} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    } finally {
        cd $here
        foreach name $names {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    set lines [lmap line [split $output \n] {
        expr {[regexp {^(FAILED|FILE ERROR|DUPLICATE|NOT RUN|SKIPPED|listed miss|tcltest:|tests:|subset of the suite|no test counts|[0-9]+ passed)} $line]
              ? $line : [continue]}
    }]
    return [list $status $lines]
}

proc ::harness::suiteRun {root {environment {}}} {
    variable magicrc
    return [run $root [list magic -dnull -noconsole -rcfile $magicrc tests/all.tcl] $environment]
}

# A root that also holds the Makefile and tools/counts.tcl
proc ::harness::makeRoot {name files {pending ""}} {
    variable top
    set root [root $name $files $pending]
    file mkdir [file join $root tools]
    file copy [file join $top Makefile] [file join $root Makefile]
    file copy [file join $top tools counts.tcl] [file join $root tools counts.tcl]
    return $root
}

# An empty root for tools/counts.tcl
proc ::harness::countsRoot {name} {
    variable base
    set root [file join $base $name]
    file delete -force $root
    file mkdir [file join $root build tests]
    return $root
}

proc ::harness::countsRun {root {environment {}}} {
    variable top
    return [run $root [list tclsh [file join $top tools counts.tcl] build/tests/counts] $environment]
}

# ---------------------------------------------------------------------------
# Counting
# ---------------------------------------------------------------------------

set ::harness::suiteSize [llength [::harness::suite]]

namespace eval ::harness {

test harness-clean {every listed file passes its case} -body {
    suiteRun [root clean {}]
} -result [list 0 [list "tcltest: $::harness::suiteSize passed, 0 failed"]]

test harness-file-error {a file that stops after its cases is a failure} -body {
    set files [dict create geometry.test [standIn {geometry-ok 1} "error x\n"]]
    suiteRun [root fileError $files]
} -result [list 1 [list "FILE ERROR: geometry.test: stopped with an error: x" \
    "tcltest: $::harness::suiteSize passed, 1 failed"]]

test harness-file-error-early {a file that stops before any case is a failure} -body {
    set files [dict create options.test "error early\n[standIn {options-ok 1}]"]
    suiteRun [root fileErrorEarly $files]
} -result [list 1 [list "FILE ERROR: options.test: stopped with an error: early" \
    "tcltest: [expr {$::harness::suiteSize - 1}] passed, 1 failed"]]

test harness-no-case {a file that runs no case is a failure} -body {
    set files [dict create corners.test [standIn {}]]
    lindex [suiteRun [root noCase $files]] 1 0
} -result {FILE ERROR: corners.test: ran no test case}

test harness-unlisted {a test file on disk that the list lacks} -body {
    set files [dict create extra.test [standIn {extra-ok 1}]]
    suiteRun [root unlisted $files]
} -result [list 1 [list "FILE ERROR: extra.test: in tests/ but not in the suite list of tests/all.tcl" \
    "tcltest: $::harness::suiteSize passed, 1 failed"]]

test harness-missing {a listed test file that is missing} -body {
    set files [dict create netlist.test ""]
    suiteRun [root missing $files]
} -result [list 1 [list "FILE ERROR: netlist.test: listed in tests/all.tcl but missing" \
    "tcltest: [expr {$::harness::suiteSize - 1}] passed, 1 failed"]]

test harness-duplicate {a failing and a passing case of one name} -body {
    set files [dict create geometry.test [standIn {zz-dup 0 zz-dup 1}]]
    lindex [suiteRun [root duplicate $files]] 1
} -result [list {FAILED: zz-dup} {DUPLICATE: zz-dup names more than one case; results are kept by name} \
    "tcltest: [expr {$::harness::suiteSize - 1}] passed, 2 failed"]

test harness-duplicate-order {the passing case first, then the failing one} -body {
    set files [dict create geometry.test [standIn {zz-dup 1 zz-dup 0}]]
    lindex [suiteRun [root duplicateOrder $files]] 1
} -result [list {FAILED: zz-dup} {DUPLICATE: zz-dup names more than one case; results are kept by name} \
    "tcltest: [expr {$::harness::suiteSize - 1}] passed, 2 failed"]

test harness-duplicate-files {one name in two files, both passing} -body {
    set files [dict create geometry.test [standIn {zz-dup 1}] options.test [standIn {zz-dup 1}]]
    suiteRun [root duplicateFiles $files]
} -result [list 1 [list {DUPLICATE: zz-dup names more than one case; results are kept by name} \
    "tcltest: [expr {$::harness::suiteSize - 1}] passed, 1 failed"]]

test harness-listed-miss {a failing case listed in signoff/pending passes the run} -body {
    set files [dict create geometry.test [standIn {zz-miss 0}]]
    suiteRun [root listedMiss $files "tests:miss:zz-miss   a known miss\n"]
} -result [list 0 [list {listed miss: zz-miss (tests:miss:zz-miss in signoff/pending)} \
    "tcltest: [expr {$::harness::suiteSize - 1}] passed, 1 failed"]]

test harness-listed-miss-passes {a listed case that passes fails the run} -body {
    suiteRun [root listedPass {} "tests:miss:geometry-ok   no longer a miss\n"]
} -result [list 1 [list {listed miss geometry-ok passes now: remove its row from signoff/pending} \
    "tcltest: $::harness::suiteSize passed, 1 failed"]]

test harness-miss-no-case {a listed miss that names no case fails the run} -body {
    suiteRun [root missNoCase {} "tests:miss:no-such-case   a row for a case that does not exist\n"]
} -result [list 1 [list {listed miss no-such-case names no case that ran: correct or remove its row in signoff/pending} \
    "tcltest: $::harness::suiteSize passed, 1 failed"]]

# ---------------------------------------------------------------------------
# Subsets chosen by RP_TESTS
# ---------------------------------------------------------------------------

test harness-subset {a subset prints its own line, fails and writes no counts} -body {
    set root [root subset {}]
    lassign [suiteRun $root {RP_TESTS geometry.test}] status lines
    list $status $lines [file exists [file join $root build tests counts]]
} -result [list 2 [list "subset of the suite (geometry.test, 1 of $::harness::suiteSize files): 1 passed, 0 failed; not a verdict of the suite"] 0]

test harness-subset-failure {a subset with a failing case} -body {
    set files [dict create geometry.test [standIn {zz-fail 0}]]
    suiteRun [root subsetFailure $files] {RP_TESTS geometry.test}
} -result [list 1 [list {FAILED: zz-fail} \
    "subset of the suite (geometry.test, 1 of $::harness::suiteSize files): 0 passed, 1 failed; not a verdict of the suite"]]

test harness-subset-miss-left-out {a listed miss in a file the subset left out} -body {
    set files [dict create geometry.test [standIn {zz-miss 0}]]
    suiteRun [root subsetMiss $files "tests:miss:zz-miss   a known miss\n"] {RP_TESTS options.test}
} -result [list 2 [list {listed miss zz-miss: no case of that name ran in this subset, so its row is not judged} \
    "subset of the suite (options.test, 1 of $::harness::suiteSize files): 1 passed, 0 failed; not a verdict of the suite"]]

# ---------------------------------------------------------------------------
# The Makefile's tests target
# ---------------------------------------------------------------------------

# A suite that writes a clean status and then crashes: only Magic's own
# exit status tells.
test harness-make-status {make tests fails when Magic exits non-zero} -body {
    set root [file join $base makeStatus]
    file delete -force $root
    file mkdir $root
    file copy [file join $top Makefile] [file join $root Makefile]
    write [file join $root tests all.tcl] [join {
        {file mkdir build/tests}
        {set out [open build/tests/status w]; puts $out 0; close $out}
        {set out [open build/tests/counts w]; puts $out "1 0"; close $out}
        {exit 3}
    } \n]
    lassign [run $root {make --no-print-directory tests}] status lines
    list [expr {$status != 0}] $lines
} -result {1 {{tests: Magic exited with status 3}}}

test harness-make-clean {make tests passes a suite that passes} -body {
    set root [file join $base makeClean]
    file delete -force $root
    file mkdir $root
    file copy [file join $top Makefile] [file join $root Makefile]
    write [file join $root tests all.tcl] [join {
        {file mkdir build/tests}
        {set out [open build/tests/status w]; puts $out 0; close $out}
        {exit 0}
    } \n]
    lindex [run $root {make --no-print-directory tests}] 0
} -result 0

test harness-make-empty-status {make tests fails a suite that leaves its status empty} -body {
    set root [file join $base makeEmptyStatus]
    file delete -force $root
    file mkdir $root
    file copy [file join $top Makefile] [file join $root Makefile]
    write [file join $root tests all.tcl] [join {
        {file mkdir build/tests}
        {close [open build/tests/status w]}
        {exit 0}
    } \n]
    lassign [run $root {make --no-print-directory tests}] status lines
    list [expr {$status != 0}] $lines
} -result {1 {{tests: the suite wrote no status}}}

test harness-make-subset {make tests fails a subset and says so} -body {
    set root [makeRoot makeSubset {}]
    lassign [run $root {make --no-print-directory tests} {RP_TESTS geometry.test}] status lines
    list [expr {$status != 0}] $lines [file exists [file join $root build tests counts]]
} -result [list 1 [list \
    "subset of the suite (geometry.test, 1 of $::harness::suiteSize files): 1 passed, 0 failed; not a verdict of the suite" \
    {tests: a subset of the suite ran (RP_TESTS=geometry.test); only a whole run without RP_TESTS can pass}] 0]

# The layout and signoff steps of make test are left out of this copy.
test harness-make-test-subset {make test fails a subset and ends without a count} -body {
    set root [makeRoot makeTestSubset {}]
    lassign [run $root {make --no-print-directory test -o layout SIGNOFF=true} {RP_TESTS geometry.test}] \
        status lines
    list [expr {$status != 0}] $lines
} -result [list 1 [list \
    "subset of the suite (geometry.test, 1 of $::harness::suiteSize files): 1 passed, 0 failed; not a verdict of the suite" \
    {tests: a subset of the suite ran (RP_TESTS=geometry.test); only a whole run without RP_TESTS can pass} \
    {no test counts, so the suite counts as failed: build/tests/counts is missing because RP_TESTS chose a subset of the suite}]]

# ---------------------------------------------------------------------------
# The count line of make test
# ---------------------------------------------------------------------------

test harness-counts {two counts give the count line} -body {
    set root [countsRoot counts]
    write [file join $root build tests counts] "12 3\n"
    countsRun $root
} -result {0 {{12 passed, 3 failed}}}

test harness-counts-missing {no counts file} -body {
    countsRun [countsRoot countsMissing]
} -result {1 {{no test counts, so the suite counts as failed: build/tests/counts is missing, so the suite did not finish a whole run}}}

test harness-counts-subset {no counts file after a subset} -body {
    countsRun [countsRoot countsSubset] {RP_TESTS geometry.test}
} -result {1 {{no test counts, so the suite counts as failed: build/tests/counts is missing because RP_TESTS chose a subset of the suite}}}

test harness-counts-empty {an empty counts file} -body {
    set root [countsRoot countsEmpty]
    write [file join $root build tests counts] ""
    countsRun $root
} -result {1 {{no test counts, so the suite counts as failed: build/tests/counts is empty}}}

test harness-counts-garbled {a counts file that holds no two counts} -body {
    set root [countsRoot countsGarbled]
    write [file join $root build tests counts] "12 passed\n"
    countsRun $root
} -result {1 {{no test counts, so the suite counts as failed: build/tests/counts holds "12 passed", not two counts}}}


# ---------------------------------------------------------------------------
# Documents
# ---------------------------------------------------------------------------

# Documents live in doc/ alone; a second folder or a path into one is a
# stale reference.
test harness-one-doc-folder {no docs/ folder, and no tracked file names one} -body {
    set found [expr {[file exists [file join $top docs]] ? {docs/ exists} : {}}]
    set here [pwd]
    cd $top
    try {
        set tracked [split [exec git ls-files] \n]
    } finally {
        cd $here
    }
    foreach file $tracked {
        if {$file eq "tests/harness.test" || ![regexp {\.(md|rst|sh|sp|tcl|test|toml)$|^Makefile$} $file]} {
            continue
        }
        set in [open [file join $top $file]]
        set text [read $in]
        close $in
        if {[regexp {(^|[^a-z])docs/} $text]} {
            lappend found $file
        }
    }
    set found
} -result {}
}

cleanupTests
