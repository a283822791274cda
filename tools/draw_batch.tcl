# ---------------------------------------------------------------------------
# draw_batch.tcl: draws a list of layout scripts in one batch Magic
# ---------------------------------------------------------------------------
#
# RP_LIST names a file of lines "SCRIPT FOLDER".  A script draws the cell
# named after it and writes its .mag, GDS and netlist under FOLDER.  A cell
# that fails is named on a line "layout CELL: message" and has no views
# left, the cells after it are still drawn, and Magic exits 1.  The last
# line "finished:" tells make that the list was drawn to its end.

set auto_path [linsert $auto_path 0 [pwd]]

proc say {line} {
    puts $line
    flush stdout
}

proc readList {file} {
    if {![file isfile $file]} {
        error "RP_LIST names no file ($file)"
    }
    set in [open $file]
    set lines [split [read $in] \n]
    close $in
    set cells {}
    set lineNo 0
    foreach line $lines {
        incr lineNo
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$file:$lineNo: '$line' is not a script and a folder"
        }
        lappend cells $line
    }
    if {![llength $cells]} {
        error "$file lists no script"
    }
    return $cells
}

proc views {cell folder} {
    return [list [file join $folder mag $cell.mag] [file join $folder gds $cell.gds] \
        [file join $folder spice $cell.spice]]
}

# ---------------------------------------------------------------------------
# State between cells
# ---------------------------------------------------------------------------

# Every cell is deleted, leaving one empty cell, and so is every global
# variable that was not there before the first cell.  The package is
# forgotten and sourced again by the next package require, so a new
# namespace drops every record of the cells before, whatever the
# generators keep.
proc freshState {globals} {
    load
    set top [cellname list window]
    foreach cell [cellname list allcells] {
        if {$cell ne $top} {
            cellname delete $cell
        }
    }
    foreach name [info globals] {
        if {$name ni $globals} {
            unset -nocomplain ::$name
        }
    }
    if {[namespace exists ::rp]} {
        namespace delete ::rp
    }
    foreach version [package versions rajprim] {
        set loader [package ifneeded rajprim $version]
        package forget rajprim
        package ifneeded rajprim $version $loader
    }
}

# The script runs in a procedure of its own, so its variables end with it.
proc drawCell {script folder} {
    set cell [file rootname [file tail $script]]
    file delete -force {*}[views $cell $folder]
    if {![file isfile $script]} {
        error "no script $script"
    }
    apply {{script} {source $script}} $script
    set expected [views $cell $folder]
    # an assembled cell keeps its hand-written netlist
    if {[info commands ::rp::assembled] ne "" && [::rp::assembled $cell]} {
        set expected [lrange $expected 0 1]
    }
    foreach view $expected {
        if {![file isfile $view]} {
            error "$view is missing after the script"
        }
    }
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

proc drawList {file} {
    set cells [readList $file]
    set globals [info globals]
    set failed 0
    foreach entry $cells {
        lassign $entry script folder
        set cell [file rootname [file tail $script]]
        say "drawing $cell $folder"
        freshState $globals
        if {[catch {drawCell $script $folder} message]} {
            catch {file delete -force {*}[views $cell $folder]}
            foreach line [split $message \n] {
                say "layout $cell: $line"
            }
            incr failed
        }
    }
    say "finished: [llength $cells] cells, $failed failed"
    return $failed
}

if {[catch {drawList [expr {[info exists env(RP_LIST)] ? $env(RP_LIST) : ""}]} failed]} {
    say "layout: $failed"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
