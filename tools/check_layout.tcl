# ---------------------------------------------------------------------------
# check_layout.tcl: guard rings and shielded routes of assembled cells
# ---------------------------------------------------------------------------
#
# Expectations come from the floorplan of layout/CELL.tcl and from the
# route records, never from the layout, so a ring or shield whose drawing
# call is gone shows as missing against its declaration.  Only the
# top-level rp::floorplan commands of the script are evaluated, as lists
# of literal words; no drawing call runs.

set auto_path [linsert $auto_path 0 [pwd]]
package require rajprim

namespace eval checklayout {
    # assembled cells, each with layout/CELL.tcl and build/mag/CELL.mag
    variable cells {rp_biasgen rp_quad rp_enls rp_lodrv}

    variable closedLayers {TAP LI MET1}
    variable stackLayers  {m2 MET2 m3 MET3 m4 MET4 m5 MET5}
}

proc checklayout::um {nm} {
    return [rp::fmt [expr {$nm / 1000.0}]]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Top-level commands of a script as {line text}, without comments
proc checklayout::commands {script} {
    if {![file isfile $script]} {
        error "no layout script $script"
    }
    set in [open $script]
    set lines [split [read $in] \n]
    close $in
    set commands {}
    set text ""
    set lineNo 0
    foreach line $lines {
        incr lineNo
        if {$text eq ""} {
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set first $lineNo
            set text $line
        } else {
            append text \n $line
        }
        regexp {(\\*)$} $line -> backslashes
        if {[string length $backslashes] % 2 == 0 && [info complete $text\n]} {
            lappend commands [list $first $text]
            set text ""
        }
    }
    if {$text ne ""} {
        error "$script:$first: the command starting here is not complete"
    }
    return $commands
}

# Evaluates the floorplan of CELL declared in the script and returns it
proc checklayout::readPlan {cell script} {
    set found 0
    foreach command [commands $script] {
        lassign $command lineNo text
        if {![regexp {^\s*(::)?rp::floorplan\s} $text]} {
            continue
        }
        regsub -all {\\\n\s*} $text " " text
        if {[catch {llength $text} count] || $count != 3} {
            error "$script:$lineNo: rp::floorplan must be given a cell name and one\
                braced list of declarations, in literal words"
        }
        lassign $text -> name declarations
        if {$name ne $cell} {
            continue
        }
        if {$found} {
            error "$script:$lineNo: a second floorplan of $cell"
        }
        if {[catch {rp::floorplan $cell $declarations} message]} {
            error "$script:$lineNo: $message"
        }
        set found 1
    }
    if {!$found} {
        error "$script declares no floorplan of $cell"
    }
    return [rp::plan $cell]
}

# ---------------------------------------------------------------------------
# Layout files
# ---------------------------------------------------------------------------

# Labels of one .mag file as {text layer x0 y0 x1 y1}, in its own units,
# with the cells it places and its magscale
proc checklayout::readMag {mag} {
    if {![file isfile $mag]} {
        error "no layout $mag"
    }
    set in [open $mag]
    set lines [split [string trimright [read $in]] \n]
    close $in
    if {[lindex $lines 0] ne "magic"} {
        error "$mag is not a Magic layout: its first line is '[lindex $lines 0]'"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$mag is cut short: its last line is not '<< end >>'"
    }
    set scale {1 1}
    set uses {}
    set labels {}
    set lineNo 0
    foreach line $lines {
        incr lineNo
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [lrange $words 1 end]
            }
            use {
                lappend uses [lindex $words 1]
            }
            rlabel - flabel {
                set kind [lindex $words 0]
                set rest [lrange $words 2 end]
                if {![string is integer -strict [lindex $rest 0]]} {
                    set rest [lrange $rest 1 end]
                }
                set box [lrange $rest 0 3]
                set text [lrange $rest [expr {$kind eq "rlabel" ? 5 : 10}] end]
                set numbers [lmap v $box {string is integer -strict $v}]
                if {$numbers ne {1 1 1 1} || [llength $text] != 1} {
                    error "$mag:$lineNo: cannot read the label '$line'"
                }
                lappend labels [list [lindex $text 0] [lindex $words 1] {*}$box]
            }
        }
    }
    if {[llength $scale] != 2 || ![string is integer -strict [lindex $scale 0]]
            || ![string is integer -strict [lindex $scale 1]]} {
        error "$mag: cannot read its magscale '$scale'"
    }
    return [dict create scale $scale uses $uses labels $labels]
}

# Every cell that a layout places, at any depth, must have its .mag file
# beside the layout's, because Magic would draw a missing one as empty.
proc checklayout::placedFiles {mag {seen {}}} {
    set dir [file dirname $mag]
    set cell [file rootname [file tail $mag]]
    foreach child [dict get [readMag $mag] uses] {
        if {$child in $seen} {
            continue
        }
        lappend seen $child
        set file [file join $dir $child.mag]
        if {![file isfile $file]} {
            error "no layout $file, which $cell places"
        }
        set seen [placedFiles $file $seen]
    }
    return $seen
}

# Labels moved from a file's units into Magic's internal units.  Magic
# writes each file at the coarsest scale its geometry allows and may
# refine its own grid while reading, so the two can differ.  The scale is
# read after the layout is loaded.
proc checklayout::internalLabels {mag scale labels} {
    lassign $scale fileNum fileDen
    lassign [tech lambda] magicNum magicDen
    set num [expr {$fileNum * $magicDen}]
    set den [expr {$fileDen * $magicNum}]
    return [lmap label $labels {
        set values [lmap v [lrange $label 2 end] {
            if {$v * $num % $den} {
                error "$mag: label [lindex $label 0] at [lrange $label 2 end] is off Magic's grid"
            }
            expr {$v * $num / $den}
        }]
        list {*}[lrange $label 0 1] {*}$values
    }]
}

# Every cell at any depth below a loaded cell
proc checklayout::hierarchy {cell} {
    set found {}
    foreach child [cellname list children $cell] {
        if {$child ni $found} {
            lappend found $child {*}[hierarchy $child]
        }
    }
    return [lsort -unique $found]
}

# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

# Cut boxes of the declared gaps on one layer, across the ring's width
proc checklayout::gapBoxes {part layer} {
    lassign [dict get $part inner] x0 y0 x1 y1
    set rw [dict get $part width]
    set boxes {}
    foreach crossing [dict get $part crossings] {
        lassign $crossing net gapLayer side at width
        if {$gapLayer ne $layer} {
            continue
        }
        set a [expr {$at - $width / 2.0}]
        set b [expr {$at + $width / 2.0}]
        switch -- $side {
            bottom { lappend boxes [list $a [expr {$y0 - $rw}] $b $y0] }
            top    { lappend boxes [list $a $y1 $b [expr {$y1 + $rw}]] }
            left   { lappend boxes [list [expr {$x0 - $rw}] $a $x0 $b] }
            right  { lappend boxes [list $x1 $a [expr {$x1 + $rw}] $b] }
        }
    }
    return $boxes
}

proc checklayout::ringFaults {boxes name part} {
    variable closedLayers
    variable stackLayers
    lassign [dict get $part inner] x0 y0 x1 y1
    set rw [dict get $part width]
    set faults {}

    # tap, li1 and met1 closed
    foreach cif $closedLayers {
        set have [expr {[dict exists $boxes $cif] ? [dict get $boxes $cif] : {}}]
        if {[llength [rp::geom::ringHoles $have $x0 $y0 $x1 $y1 $rw]]} {
            lappend faults "guard ring missing: $name"
            break
        }
    }

    # via stack, open only at declared gaps
    set half [expr {$rw / 2.0}]
    set lines [dict create \
        bottom [list x [expr {$y0 - $half}]] \
        top    [list x [expr {$y1 + $half}]] \
        left   [list y [expr {$x0 - $half}]] \
        right  [list y [expr {$x1 + $half}]]]
    foreach {layer cif} $stackLayers {
        set have [expr {[dict exists $boxes $cif] ? [dict get $boxes $cif] : {}}]
        set declared [gapBoxes $part $layer]
        foreach hole [rp::geom::ringHoles $have $x0 $y0 $x1 $y1 $rw] {
            lassign $hole side a b
            lassign [dict get $lines $side] axis at
            if {![llength [rp::geom::excuse [list [list $a $b]] $declared $axis $at]]} {
                continue
            }
            set middle [expr {($a + $b) / 2.0}]
            set point [expr {$axis eq "x" ? [list $middle $at] : [list $at $middle]}]
            lappend faults "guard ring gap: $name $layer [um [lindex $point 0]] [um [lindex $point 1]]"
        }
    }
    return $faults
}

# ---------------------------------------------------------------------------
# Shielded routes
# ---------------------------------------------------------------------------

proc checklayout::shieldFaults {boxes net records} {
    set faults {}
    foreach hole [rp::geom::shieldHoles $boxes $records] {
        lassign $hole kind layer x y
        lappend faults "$net shield missing: $layer $x $y"
    }
    return $faults
}

# A segment is held by a net when the net's metal covers its centre line
proc checklayout::holds {boxes segment} {
    lassign $segment layer x0 y0 x1 y1
    set cif [dict get $rp::geom::cifLayers $layer]
    set have [expr {[dict exists $boxes $cif] ? [dict get $boxes $cif] : {}}]
    if {$y0 == $y1} {
        set holes [rp::geom::uncovered $have x $y0 [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
    } else {
        set holes [rp::geom::uncovered $have y $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
    }
    return [expr {![llength $holes]}]
}

# Selects the net of the paint under a label of the loaded layout, on the
# label's own layer, and returns how many segments it holds.  The
# selection is saved as a cell so that it can be read as mask boxes.
proc checklayout::selectedSegments {cell label segments} {
    lassign $label text layer x0 y0 x1 y1
    load $cell -silent
    select top cell
    expand
    select clear
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    select net $layer

    set name checklayout_net
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "a cell $name exists already"
    }
    set stem [file join [rp::geom::tempdir] $name]
    file delete -force $stem.mag
    # Reading a saved selection back stamps Magic's selection cell, and the
    # next save then reports an out-of-date timestamp.  A fixed stamp is set
    # first, because a zero stamp draws a warning when the file is read.
    cellname timestamp __SELECT__ 1
    select save $stem
    select clear
    load $stem -silent
    try {
        set boxes [rp::geom::boxes $name]
    } finally {
        load $cell -silent
        cellname delete $name
        file delete -force $stem.mag
    }
    set count 0
    foreach segment $segments {
        incr count [holds $boxes $segment]
    }
    return $count
}

# Deletes every cell loaded since BEFORE.  A cell can only be deleted
# once nothing places it, so each pass deletes the cells left at the top.
proc checklayout::forget {before} {
    set left [lmap cell [cellname list allcells] {
        expr {$cell ni $before && $cell ne [cellname list window] ? $cell : [continue]}
    }]
    while {[llength $left]} {
        set tops [cellname list top]
        set next [lmap cell $left {expr {$cell in $tops ? [continue] : $cell}}]
        foreach cell $left {
            if {$cell ni $next} {
                cellname delete $cell
            }
        }
        if {[llength $next] == [llength $left]} {
            error "cells [join $next {, }] could not be deleted after the check"
        }
        set left $next
    }
}

# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------

# Returns a dict: checked (one line a part, segment or label), faults,
# parts and segments (counts).  An input that cannot be read is an error.
proc checklayout::checkCell {cell script mag} {
    set plan [readPlan $cell $script]
    set parts [dict get $plan parts]
    if {![dict size $parts]} {
        error "the floorplan of $cell in $script declares no part to guard"
    }
    set top [readMag $mag]
    placedFiles $mag

    # route records, drawn apart from the layout
    set routes [dict create]
    dict for {net item} [dict get $plan routes] {
        set records [rp::routeRecord $cell $net]
        set segments {}
        foreach record $records {
            lappend segments {*}[dict get $record segments]
        }
        if {![llength $segments]} {
            error "route $net of $cell records no segment"
        }
        dict set routes $net [dict create records $records segments $segments]
    }

    set before [cellname list allcells]
    if {$cell in $before} {
        error "$cell is loaded already, so $mag would not be read"
    }
    set background [drc status]
    drc off
    try {
        load $mag -silent
        foreach child [hierarchy $cell] {
            if {$child in $before} {
                error "$child is loaded already, so its file beside $mag would not be read"
            }
        }
        set boxes [rp::geom::flatBoxes $cell]
        set labels [internalLabels $mag [dict get $top scale] [dict get $top labels]]
        set checked {}
        set faults {}
        set segmentCount 0

        # rings
        dict for {name part} $parts {
            lassign [lmap v [dict get $part inner] {um $v}] x0 y0 x1 y1
            set gaps [lmap c [dict get $part crossings] {
                lassign $c net layer side at width
                list $net $layer $side [um $at] [um $width]
            }]
            lappend checked "part $name: ring of [um [dict get $part width]] um round\
                ($x0, $y0) to ($x1, $y1) um, gaps [expr {[llength $gaps] ? [join $gaps {, }] : {none}}]"
            lappend faults {*}[ringFaults $boxes $name $part]
        }

        # routes
        dict for {net route} $routes {
            set segments [dict get $route segments]
            set i 0
            foreach segment $segments {
                lassign $segment layer sx0 sy0 sx1 sy1
                lappend checked "route $net segment [incr i]: $layer from\
                    ([um $sx0], [um $sy0]) to ([um $sx1], [um $sy1]) um"
            }
            incr segmentCount $i
            lappend faults {*}[shieldFaults $boxes $net [dict get $route records]]

            # every label of the net must select the whole route
            set netLabels [lmap label $labels {
                expr {[lindex $label 0] eq $net ? $label : [continue]}
            }]
            set found [llength $netLabels]
            if {!$found} {
                lappend checked "route $net: no label $net in $cell"
            }
            foreach label $netLabels {
                set held [selectedSegments $cell $label $segments]
                lappend checked "route $net: the net of its label on [lindex $label 1]\
                    holds $held of [llength $segments] segments"
                if {$held < [llength $segments]} {
                    set found 0
                }
            }
            if {!$found} {
                lappend faults "$net route not found"
            }
        }
    } finally {
        load
        forget $before
        if {$background} {
            drc on
        }
    }
    return [dict create checked $checked faults $faults parts [dict size $parts] \
        segments $segmentCount]
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# Checks each cell from SCRIPTS/CELL.tcl and MAGS/CELL.mag, prints what it
# checked and every fault, and returns the exit status.
proc checklayout::run {cells scripts mags} {
    if {![llength $cells]} {
        puts "check-layout: no cell to check"
        puts "check-layout: failed"
        return 1
    }
    set faultCount 0
    set errorCount 0
    set partCount 0
    set segmentCount 0
    foreach cell $cells {
        set script [file join $scripts $cell.tcl]
        set mag [file join $mags $cell.mag]
        if {[catch {checkCell $cell $script $mag} result]} {
            puts "check-layout: $cell: $result"
            incr errorCount
            continue
        }
        foreach line [dict get $result checked] {
            puts "$cell $line"
        }
        foreach fault [dict get $result faults] {
            puts $fault
        }
        incr faultCount [llength [dict get $result faults]]
        incr partCount [dict get $result parts]
        incr segmentCount [dict get $result segments]
    }
    if {$faultCount || $errorCount} {
        puts "check-layout: failed, [count $faultCount fault], [count $errorCount cell] not checked"
        return 1
    }
    puts "check-layout: passed, [count [llength $cells] cell], [count $partCount part],\
        [count $segmentCount segment]"
    return 0
}

proc checklayout::count {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

# Runs only when Magic was started on this file, so tests can source it.
if {[llength $argv] && [file normalize [lindex $argv end]] eq [file normalize [info script]]} {
    if {[catch {checklayout::run $checklayout::cells layout build/mag} status]} {
        puts "check-layout: $status"
        puts "check-layout: failed"
        exit 1
    }
    exit $status
}
