# ---------------------------------------------------------------------------
# draw.tcl: painting, vias, labels, options and device records
# ---------------------------------------------------------------------------
#
# Geometry inside the package is in integer nanometres; Magic is handed
# microns.  Every coordinate must sit on the 5 nm grid.

namespace eval rp {
    variable current ""
    variable record
    array set record {}
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

proc rp::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc rp::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc rp::snap {nm} {
    set grid [r grid]
    return [expr {int(ceil($nm / double($grid))) * $grid}]
}

# ---------------------------------------------------------------------------
# Paint and labels
# ---------------------------------------------------------------------------

proc rp::setbox {x0 y0 x1 y1} {
    foreach v [list $x0 $y0 $x1 $y1] {
        if {$v % [r grid] != 0} {
            error "rp: coordinate $v nm is off the [r grid] nm grid"
        }
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rp::paint {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "rp: empty $layer box $x0 $y0 $x1 $y1"
    }
    setbox $x0 $y0 $x1 $y1
    magic::paint $layer
}

proc rp::erase {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    magic::erase $layer
}

# A port is a label on metal that is also a Magic port, numbered in the
# order the generator declares them so that extraction keeps that order.
proc rp::port {name layer x0 y0 x1 y1} {
    variable current
    variable record
    set ports [dict get $record($current) ports]
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        dict lappend record($current) ports $name
        set index [llength $ports]
    }
    set boxes [expr {[dict exists $record($current) boxes $name]
        ? [dict get $record($current) boxes $name] : {}}]
    dict set record($current) boxes $name [linsert $boxes end [list $layer $x0 $y0 $x1 $y1]]
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    magic::port make [expr {$index + 1}]
}

# Labels a net without making it a port; benches probe such nets.
proc rp::netlabel {name layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Contacts and vias
# ---------------------------------------------------------------------------
#
# Magic draws a cut layer as the area that holds the cuts; the cuts come out
# at GDS time.  Each entry: contact type, metal below, metal above, the
# smallest contact area, and how far the metals must reach past that area.

namespace eval rp {
    variable viaTable {
        li  m1  mcon 170  60  mcon.size mcon.space
        m1  m2  via1 260  30  via.size  via.space
        m2  m3  via2 280  45  via2.size via2.space
        m3  m4  via3 320  30  via3.size via3.space
        m4  m5  via4 1180 120 via4.size via4.space
    }
    variable metals {li m1 m2 m3 m4 m5}
}

proc rp::viaInfo {lower} {
    variable viaTable
    foreach {below above cut size margin cutSize cutSpace} $viaTable {
        if {$below eq $lower} {
            return [list $above $cut $size $margin]
        }
    }
    error "rp: no via above $lower"
}

# Least space between two contact areas of one kind: the cut space less
# the border that Magic keeps between an area's edge and its cuts.
proc rp::viaAreaSpace {lower} {
    variable viaTable
    foreach {below above cut size margin cutSize cutSpace} $viaTable {
        if {$below eq $lower} {
            set border [expr {($size - [r $cutSize]) / 2}]
            return [expr {[r $cutSpace] - 2 * $border}]
        }
    }
    error "rp: no via above $lower"
}

# The smallest square a stack from layer `from` to layer `to` fits in.
proc rp::stackMin {from to} {
    variable metals
    set min 0
    set i0 [lsearch $metals $from]
    set i1 [lsearch $metals $to]
    for {set i $i0} {$i < $i1} {incr i} {
        lassign [viaInfo [lindex $metals $i]] above cut size margin
        set min [expr {max($min, $size + 2 * $margin)}]
    }
    if {$to eq "m5"} {
        set min [expr {max($min, [r m5.width])}]
    }
    return $min
}

# Paints metal on every layer from `from` to `to` over the box, and the
# cuts between them, each cut area kept inside its metals by the margins
# of the via table.  `skip` lists layers left unpainted (a gap), and the
# vias that would land on them are left out too.
proc rp::stack {from to x0 y0 x1 y1 {skip {}}} {
    variable metals
    set i0 [lsearch $metals $from]
    set i1 [lsearch $metals $to]
    if {$i0 < 0 || $i1 < 0 || $i1 < $i0} {
        error "rp::stack: no stack from $from to $to"
    }
    set need [stackMin $from $to]
    if {$x1 - $x0 < $need || $y1 - $y0 < $need} {
        error "rp::stack: a $from to $to stack needs [expr {$need / 1000.0}] um, got\
            [expr {($x1 - $x0) / 1000.0}] x [expr {($y1 - $y0) / 1000.0}] um"
    }
    for {set i $i0} {$i <= $i1} {incr i} {
        set layer [lindex $metals $i]
        if {$layer ni $skip} {
            paint $layer $x0 $y0 $x1 $y1
        }
    }
    for {set i $i0} {$i < $i1} {incr i} {
        set lower [lindex $metals $i]
        lassign [viaInfo $lower] above cut size margin
        if {$lower in $skip || $above in $skip} {
            continue
        }
        paint $cut [expr {$x0 + $margin}] [expr {$y0 + $margin}] \
            [expr {$x1 - $margin}] [expr {$y1 - $margin}]
    }
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------
#
# A spec is a list of {name kind default ?detail?}.  Kinds:
#   um    a length in microns on the 5 nm grid; detail {min max minRule}
#   int   an integer; detail {min max}
#   bool  0 or 1
#   enum  one of the words in detail
#   word  a name or path: letters, digits and _ . / + -
#   net   a net name: one word of letters, digits and _ [ ] < > .
#   any   anything; the generator checks it
# Every option is checked before anything is drawn.

proc rp::options {who spec argv} {
    set known {}
    set values {}
    foreach entry $spec {
        lassign $entry name kind default
        lappend known -$name
        dict set values $name $default
    }
    if {[llength $argv] % 2} {
        error "$who: options come in pairs, got '$argv'"
    }
    foreach {option value} $argv {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $values $name]} {
            error "$who: unknown option $option (known: [join $known {, }])"
        }
        dict set values $name $value
    }
    foreach entry $spec {
        lassign $entry name kind default detail
        checkOption $who $name $kind $detail [dict get $values $name]
    }
    return $values
}

proc rp::checkOption {who name kind detail value} {
    switch -- $kind {
        um {
            lassign $detail min max minRule
            if {![string is double -strict $value]} {
                error "$who: -$name '$value' is not a length in um"
            }
            set nm [expr {$value * 1000.0}]
            if {abs($nm - round($nm)) > 1e-6 || int(round($nm)) % [r grid] != 0} {
                error "$who: -$name $value um is off the kit's [r grid] nm grid"
            }
            if {$min ne "" && $value < $min - 1e-9} {
                if {$minRule eq ""} {
                    error "$who: -$name $value um is below the minimum of $min um"
                }
                error "$who: -$name $value um is below the kit's minimum of $min um ($minRule)"
            }
            if {$max ne "" && $value > $max + 1e-9} {
                error "$who: -$name $value um is above the limit of $max um"
            }
        }
        int {
            lassign $detail min max
            if {![string is integer -strict $value]} {
                error "$who: -$name '$value' is not an integer"
            }
            if {$min ne "" && $value < $min} {
                error "$who: -$name $value is below the minimum of $min"
            }
            if {$max ne "" && $value > $max} {
                error "$who: -$name $value is above the limit of $max"
            }
        }
        bool {
            if {$value ni {0 1}} {
                error "$who: -$name '$value' is not 0 or 1"
            }
        }
        enum {
            if {$value ni $detail} {
                error "$who: -$name '$value' is not one of: [join $detail {, }]"
            }
        }
        word {
            if {![regexp {^[A-Za-z0-9_./+-]*$} $value]} {
                error "$who: -$name '$value' is not a word (letters, digits and _ . / + -)"
            }
        }
        net {
            if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_\[\]<>.]*$} $value]} {
                error "$who: -$name '$value' is not a net name (one word of letters,\
                    digits and _ \[ \] < > .)"
            }
        }
        any {}
        default {
            error "$who: option -$name has an unknown kind $kind"
        }
    }
}

# ---------------------------------------------------------------------------
# Cells and device records
# ---------------------------------------------------------------------------

# Starts a new cell; refuses a name that is already loaded or already on
# disk in the search path, so a generator never draws over another cell.
proc rp::begin {who cell} {
    variable current
    variable record
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "$who: cell name '$cell' must be a word of letters, digits and _"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "$who: cell $cell exists already"
    }
    cellname create $cell
    load $cell -silent
    set current $cell
    set record($cell) [dict create ports {} devices {} generator $who]
    return $cell
}

proc rp::current {} {
    variable current
    if {$current eq ""} {
        error "rp: no cell is being drawn"
    }
    return $current
}

# Records one device as the netlist will write it: model, pins in the
# model's order, and its parameters.
proc rp::device {prefix model pins params} {
    variable record
    set cell [current]
    set count [llength [dict get $record($cell) devices]]
    set name "X$prefix[expr {$count + 1}]"
    dict lappend record($cell) devices [dict create name $name model $model \
        pins $pins params $params]
    return $name
}

proc rp::devices {cell} {
    variable record
    return [dict get $record($cell) devices]
}

proc rp::ports {cell} {
    variable record
    return [dict get $record($cell) ports]
}

# Records a shielded route as drawn, for layout checks after drawing.
proc rp::route {route} {
    variable record
    dict lappend record([current]) routes $route
}

proc rp::routes {cell} {
    variable record
    if {![info exists record($cell)]} {
        error "rp::routes: cell $cell was not drawn by a generator in this session"
    }
    if {![dict exists $record($cell) routes]} {
        return {}
    }
    return [dict get $record($cell) routes]
}

# Drops a cell that failed half-way, so that nothing of it is left.
proc rp::abandon {cell} {
    variable current
    variable record
    catch {unset record($cell)}
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        catch {load [lindex [concat [cellname list top] {}] 0] -silent}
        catch {cellname delete $cell}
    }
    set current ""
}

# Runs a generator body in a new cell; on any error the cell is removed
# and the error passed on.  Background DRC is held off while drawing:
# Magic queues every painted cell for it, and a queued cell that is then
# deleted stays in the queue and crashes the next DRC run.  A generator
# called while an assembly is drawn returns to the assembly's cell.
proc rp::generate {who cell body} {
    variable current
    variable assembly
    set outer [expr {[info exists assembly] ? $assembly : ""}]
    set background [drc status]
    drc off
    try {
        begin $who $cell
        if {[catch {uplevel 1 $body} result options]} {
            abandon $cell
            return -options $options $result
        }
    } finally {
        if {$outer ne "" && $outer ne $cell
                && [lsearch -exact [cellname list allcells] $outer] >= 0} {
            load $outer -silent
            set current $outer
        }
        if {$background} {
            drc on
        }
    }
    return $result
}

# Bounding box of the cell being drawn, in nm.  Magic reports internal
# units, which the magicrc sets to 5 nm.
proc rp::bbox {} {
    select top cell
    set b [magic::box values]
    select clear
    return [lmap v $b {expr {$v * [r grid]}}]
}

# Joins the cell's devices that share model, pins, length and finger
# width into one, adding widths and fingers, and numbers them again.
proc rp::mergeDevices {} {
    variable record
    set cell [current]
    set merged {}
    foreach device [dict get $record($cell) devices] {
        set params [dict get $device params]
        set finger [expr {[dict get $params W] / [dict get $params nf]}]
        set key [list [dict get $device model] [dict get $device pins] \
            [dict get $params L] [format %.4f $finger]]
        if {[dict exists $merged $key]} {
            set old [dict get $merged $key params]
            dict set old W [fmt [expr {[dict get $old W] + [dict get $params W]}]]
            dict set old nf [expr {[dict get $old nf] + [dict get $params nf]}]
            dict set merged $key params $old
        } else {
            dict set merged $key $device
        }
    }
    set devices {}
    set count 0
    foreach device [dict values $merged] {
        regexp {^X([A-Z]+)[0-9]+$} [dict get $device name] -> prefix
        dict set device name X$prefix[incr count]
        lappend devices $device
    }
    dict set record($cell) devices $devices
    return $devices
}
