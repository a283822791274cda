# ---------------------------------------------------------------------------
# layout.test: make layout draws stale cells in batches
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ::layouttest {
    variable top     [pwd]
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable base    [file join [pwd] build tests layout]
    # cases' scratch
    variable root; variable status; variable lines; variable before
}

proc ::layouttest::write {file text} {
    file mkdir [file dirname $file]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
}

# A least MIM capacitor, the quickest cell to draw
proc ::layouttest::script {cell {extra ""}} {
    return "package require rajprim\nrp::mimcap $cell -w 2 -l 2\n$extra"
}

proc ::layouttest::written {cell {extra ""}} {
    return [script $cell "rp::write $cell build layout/$cell.tcl\n$extra"]
}

# A copy of the Makefile, draw_batch.tcl and the package beside the
# layout scripts given, as a dict from cell to script
proc ::layouttest::project {name scripts} {
    variable top
    variable base
    set root [file join $base $name]
    file delete -force $root
    file mkdir [file join $root tools] [file join $root rajprim]
    file copy [file join $top Makefile] [file join $root Makefile]
    file copy [file join $top tools draw_batch.tcl] [file join $root tools draw_batch.tcl]
    foreach file [glob -directory [file join $top rajprim] *.tcl] {
        file copy $file [file join $root rajprim]
    }
    dict for {cell text} $scripts {
        write [file join $root layout $cell.tcl] $text
    }
    return $root
}

# Runs make layout with PRIMITIVES set to the cells given, no assembled
# cell and none of the calling make's variables; {status lines}, the lines
# that start "layout"
proc ::layouttest::makeLayout {root cells args} {
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u RP_STALE -u RP_LIST \
        make -C $root --no-print-directory PRIMITIVES=$cells BLOCKS= {*}$args layout]
    set status 0
    try {
        set output [exec {*}$command 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [lmap line [split $output \n] {
        expr {[string match layout* $line] ? $line : [continue]}
    }]
    return [list $status $lines]
}

proc ::layouttest::views {root cell} {
    return [lmap view [list mag/$cell.mag gds/$cell.gds spice/$cell.spice] {
        expr {[file exists [file join $root build $view]] ? $view : [continue]}
    }]
}

# Puts every file of the copy in the past, the views after the scripts,
# so that a file touched afterwards is newer than the views.
proc ::layouttest::age {root} {
    set now [file mtime [file join $root Makefile]]
    foreach folder {layout rajprim tools} {
        foreach file [glob -directory [file join $root $folder] *] {
            file mtime $file [expr {$now - 200}]
        }
    }
    foreach folder {mag gds spice} {
        foreach file [glob -nocomplain -directory [file join $root build $folder] *] {
            file mtime $file [expr {$now - 100}]
        }
    }
}

proc ::layouttest::touch {file} {
    file mtime $file [expr {[file mtime $file] + 150}]
}

proc ::layouttest::drawList {file} {
    variable magicrc
    set status 0
    try {
        set output [exec env RP_LIST=$file magic -dnull -noconsole -rcfile $magicrc \
            tools/draw_batch.tcl < /dev/null 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [lmap line [split $output \n] {
        expr {[string match layout* $line] ? $line : [continue]}
    }]
    return [list $status $lines]
}

namespace eval ::layouttest {

# ---------------------------------------------------------------------------
# Incremental drawing
# ---------------------------------------------------------------------------

test layout-batches {make -j2 draws three cells in two Magic runs} -body {
    set root [project batches [dict create t_a [written t_a] t_b [written t_b] t_c [written t_c]]]
    lassign [makeLayout $root {t_a t_b t_c} -j2] status lines
    list $status $lines [llength [glob -directory [file join $root build log] layout-batch-*.log]] \
        [views $root t_a] [views $root t_c]
} -result {0 {{layout t_a} {layout t_b} {layout t_c}} 2 {mag/t_a.mag gds/t_a.gds spice/t_a.spice} {mag/t_c.mag gds/t_c.gds spice/t_c.spice}}

test layout-one-script {a touched script redraws its cell alone} -body {
    set root [project oneScript [dict create t_a [written t_a] t_b [written t_b] t_c [written t_c]]]
    makeLayout $root {t_a t_b t_c}
    age $root
    set before [file mtime [file join $root build mag t_a.mag]]
    touch [file join $root layout t_b.tcl]
    set lines [lindex [makeLayout $root {t_a t_b t_c}] 1]
    list $lines [expr {[file mtime [file join $root build mag t_a.mag]] == $before}] \
        [makeLayout $root {t_a t_b t_c}]
} -result {{{layout t_b}} 1 {0 {}}}

test layout-package {a touched package file redraws every cell} -body {
    set root [project package [dict create t_a [written t_a] t_b [written t_b]]]
    makeLayout $root {t_a t_b}
    age $root
    touch [file join $root rajprim draw.tcl]
    makeLayout $root {t_a t_b}
} -result {0 {{layout t_a} {layout t_b}}}

test layout-view-lost {a cell with a view deleted is drawn again} -body {
    set root [project viewLost [dict create t_a [written t_a] t_b [written t_b]]]
    makeLayout $root {t_a t_b}
    file delete [file join $root build gds t_b.gds]
    list [makeLayout $root {t_a t_b}] [views $root t_b]
} -result {{0 {{layout t_b}}} {mag/t_b.mag gds/t_b.gds spice/t_b.spice}}

test layout-view-missing {a script that leaves a view missing fails the build} -body {
    set scripts [dict create t_a [written t_a "file delete build/gds/t_a.gds\n"] t_b [written t_b]]
    set root [project viewMissing $scripts]
    list {*}[makeLayout $root {t_a t_b}] [views $root t_a] [views $root t_b]
} -result {2 {{layout t_a} {layout t_b} {layout t_a: build/gds/t_a.gds is missing after the script}} {} {mag/t_b.mag gds/t_b.gds spice/t_b.spice}}

# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

test layout-failing-script {a generator's error fails the build with its cell and message} -body {
    set root [project failing [dict create t_a [written t_a] t_b [written t_b] t_c [written t_c]]]
    makeLayout $root {t_a t_b t_c}
    age $root
    write [file join $root layout t_b.tcl] "package require rajprim\nrp::mimcap t_b -w 0.3 -l 2\n"
    lassign [makeLayout $root {t_a t_b t_c}] status lines
    list $status $lines [views $root t_b] [lindex [makeLayout $root {t_a t_b t_c}] 1]
} -result {2 {{layout t_b} {layout t_b: rp::mimcap: -w 0.3 um is below the kit's minimum of 2 um (sky130_fd_pr__cap_mim_m3_1 generator)}} {} {{layout t_b} {layout t_b: rp::mimcap: -w 0.3 um is below the kit's minimum of 2 um (sky130_fd_pr__cap_mim_m3_1 generator)}}}

# The cell after one that stops Magic is not drawn, so it stays out of date.
test layout-stopped {Magic stopping half-way fails the build and leaves the rest to draw} -body {
    set root [project stopped [dict create t_a [written t_a] t_b [written t_b] t_c [written t_c]]]
    makeLayout $root {t_a t_b t_c}
    age $root
    write [file join $root layout t_b.tcl] [written t_b "exit 0\n"]
    touch [file join $root layout t_c.tcl]
    set first [makeLayout $root {t_a t_b t_c}]
    set lost [views $root t_b]
    write [file join $root layout t_b.tcl] [written t_b]
    list $first $lost [makeLayout $root {t_a t_b t_c}]
} -result {{2 {{layout t_b} {layout t_c} {layout: Magic stopped with status 0 while drawing t_b (log in build/log/layout-batch-1.log)}}} {} {0 {{layout t_b} {layout t_c}}}}

# ---------------------------------------------------------------------------
# State between cells of one Magic
# ---------------------------------------------------------------------------

# t_b is drawn after t_a in the same Magic and fails on anything of t_a
# that is left: its cell, its rp:: record or its global variable.
test layout-no-leak {a cell drawn after another sees nothing of it} -body {
    set leak {
        foreach {found what} [list \
            [expr {"t_a" in [cellname list allcells]}] "cell t_a" \
            [info exists ::rp::record(t_a)] "rp::record(t_a)" \
            [info exists ::drawnBefore] "global drawnBefore"] {
            if {$found} {
                error "$what is left from the cell before"
            }
        }
    }
    set scripts [dict create t_a [written t_a "set ::drawnBefore t_a\n"] t_b "$leak\n[written t_b]"]
    set root [project noLeak $scripts]
    list {*}[makeLayout $root {t_a t_b}] [llength [glob -directory [file join $root build log] layout-batch-*.log]]
} -result {0 {{layout t_a} {layout t_b}} 1}

test layout-leak-failed {a cell drawn after one that failed half-way sees nothing of it} -body {
    set scripts [dict create t_a [script t_a "error {after drawing}\n"] \
        t_b "if {{t_a} in \[cellname list allcells\]} {error {cell t_a is left}}\n[written t_b]"]
    set root [project leakFailed $scripts]
    list {*}[makeLayout $root {t_a t_b}] [views $root t_b]
} -result {2 {{layout t_a} {layout t_b} {layout t_a: after drawing}} {mag/t_b.mag gds/t_b.gds spice/t_b.spice}}

test layout-leak-write {writing the cell drawn before fails} -body {
    set scripts [dict create t_a [written t_a] t_b [script t_b "rp::write t_a build layout/t_b.tcl\n"]]
    set root [project leakWrite $scripts]
    makeLayout $root {t_a t_b}
} -result {2 {{layout t_a} {layout t_b} {layout t_b: rp::write: cell t_a was not drawn by a generator in this session}}}

# ---------------------------------------------------------------------------
# The list of draw_batch.tcl
# ---------------------------------------------------------------------------

test layout-list-missing {a list file that is missing} -body {
    drawList [file join $base nosuch.list]
} -result [list 1 [list "layout: RP_LIST names no file ([file join $::layouttest::base nosuch.list])"]]

test layout-list-empty {an empty list} -body {
    write [file join $base empty.list] "\n"
    drawList [file join $base empty.list]
} -result [list 1 [list "layout: [file join $::layouttest::base empty.list] lists no script"]]

test layout-list-no-script {a listed script that is missing} -body {
    write [file join $base noScript.list] "layout/nosuch.tcl [file join $base noScript]\n"
    drawList [file join $base noScript.list]
} -result {1 {{layout nosuch: no script layout/nosuch.tcl}}}

test layout-list-garbled {a line that is not a script and a folder} -body {
    write [file join $base garbled.list] "layout/t_a.tcl build extra\n"
    drawList [file join $base garbled.list]
} -result [list 1 [list "layout: [file join $::layouttest::base garbled.list]:1: 'layout/t_a.tcl build extra' is not a script and a folder"]]
}

cleanupTests
