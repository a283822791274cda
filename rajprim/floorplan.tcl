# ---------------------------------------------------------------------------
# floorplan.tcl: assembled cells, guarded parts and declared routes
# ---------------------------------------------------------------------------
#
# An assembled cell places cells that the generators drew and wires them.
# Its floorplan declares, apart from the drawing calls, each part that a
# guard ring encloses with the nets that cross that ring, and each
# shielded route.  The rings and routes are drawn from the declarations,
# and the layout check reads the same declarations, so a drawing call
# that goes missing shows as a part or route missing against its
# declaration.

namespace eval rp {
    variable assembly ""
    variable plans
    array set plans {}
    variable orients {0 h v 180}
}

# ---------------------------------------------------------------------------
# Declarations
# ---------------------------------------------------------------------------
#
# rp::floorplan CELL {
#     part NAME -inner {x0 y0 x1 y1} ?-width W? -crossings {{NET LAYER SIDE AT WIDTH} ...}
#     route NET -origin {x y} -path {...} ?-width W? ?-shield S? ?-ends {A B}?
# }
# Lengths in um.  A crossing is centred at AT, an x on the bottom and top
# sides and a y on the left and right, in the cell's own coordinates.

proc rp::floorplan {cell declarations} {
    variable plans
    set who rp::floorplan
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "$who: cell name '$cell' must be a word of letters, digits and _"
    }
    if {[catch {llength $declarations}]} {
        error "$who: the declarations of $cell are not a Tcl list"
    }
    set parts [dict create]
    set routes [dict create]
    set words $declarations
    while {[llength $words]} {
        set words [lassign $words kind name]
        if {$kind ni {part route}} {
            error "$who: '$kind' in the floorplan of $cell is not 'part' or 'route'"
        }
        if {$name eq "" || [string index $name 0] eq "-"} {
            error "$who: a $kind in the floorplan of $cell has no name"
        }
        set options {}
        while {[llength $words] && [string index [lindex $words 0] 0] eq "-"} {
            if {[llength $words] < 2} {
                error "$who: $kind $name: option [lindex $words 0] has no value"
            }
            set words [lassign $words option value]
            lappend options $option $value
        }
        if {$kind eq "part"} {
            if {[dict exists $parts $name]} {
                error "$who: part $name is declared twice in the floorplan of $cell"
            }
            dict set parts $name [planPart "$who: part $name" $options]
        } else {
            if {[dict exists $routes $name]} {
                error "$who: route $name is declared twice in the floorplan of $cell"
            }
            dict set routes $name [planRoute "$who: route $name" $name $options]
        }
    }
    if {![dict size $parts] && ![dict size $routes]} {
        error "$who: the floorplan of $cell declares no part and no route"
    }
    set plans($cell) [dict create parts $parts routes $routes]
    return $plans($cell)
}

proc rp::planPart {who options} {
    set spec [list {inner any {}} [list width um 1.7 {}] {crossings any {}}]
    set o [options $who $spec $options]
    set inner [dict get $o inner]
    lassign [planLengths $who inner $inner {x0 y0 x1 y1}] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$who: -inner '$inner' is empty"
    }
    set crossings {}
    foreach crossing [dict get $o crossings] {
        if {[catch {llength $crossing} count] || $count != 5} {
            error "$who: crossing '$crossing' is not {net layer side at width}"
        }
        lassign $crossing net layer side at width
        checkOption $who crossing net {} $net
        if {$layer ni {m2 m3 m4 m5}} {
            error "$who: crossing '$crossing': layer '$layer' is not one of: m2, m3, m4, m5"
        }
        if {$side ni {bottom top left right}} {
            error "$who: crossing '$crossing': side '$side' is not one of: bottom, top, left, right"
        }
        checkOption $who crossing um {} $at
        checkOption $who crossing um {} $width
        lappend crossings [list $net $layer $side [nm $at] [nm $width]]
    }
    return [dict create inner [list $x0 $y0 $x1 $y1] width [nm [dict get $o width]] \
        crossings $crossings]
}

proc rp::planRoute {who net options} {
    set spec {{origin any {0 0}} {path any {}} {width any 0.5} {shield any 0.5} {ends any {m1 m3}}}
    set o [options $who $spec $options]
    set origin [planLengths $who origin [dict get $o origin] {x y}]
    set args [list -path [dict get $o path] -width [dict get $o width] \
        -shield [dict get $o shield] -ends [dict get $o ends] -net $net]
    return [dict create origin $origin args $args]
}

# A list of lengths in um with the names of form, as nm
proc rp::planLengths {who option value form} {
    if {[catch {llength $value} count] || $count != [llength $form]} {
        error "$who: -$option '$value' is not {$form}"
    }
    foreach v $value {
        checkOption $who $option um {} $v
    }
    return [lmap v $value {nm $v}]
}

proc rp::plan {cell} {
    variable plans
    if {![info exists plans($cell)]} {
        error "rp::plan: no floorplan is declared for $cell"
    }
    return $plans($cell)
}

proc rp::planItem {cell kind name} {
    set items [dict get [plan $cell] ${kind}s]
    if {![dict exists $items $name]} {
        error "rp::plan: the floorplan of $cell declares no $kind $name"
    }
    return [dict get $items $name]
}

# Gaps of a part's ring as rp::guard_ring takes them, positions measured
# from the inner box's corner
proc rp::partGaps {part} {
    lassign [dict get $part inner] x0 y0
    set gaps {}
    foreach crossing [dict get $part crossings] {
        lassign $crossing net layer side at width
        set from [expr {$side in {bottom top} ? $x0 : $y0}]
        lappend gaps [list $side [fmt [expr {($at - $from) / 1000.0}]] \
            [fmt [expr {$width / 1000.0}]] $layer]
    }
    return $gaps
}

# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

proc rp::assemble {cell body} {
    variable assembly
    variable record
    if {$assembly ne ""} {
        error "rp::assemble: $assembly is being assembled; assemblies do not nest"
    }
    set assembly $cell
    try {
        generate rp::assemble $cell {
            dict set record($cell) assembled 1
            dict set record($cell) instances {}
            uplevel 1 $body
            load $cell -silent
            dict create ports [ports $cell] bbox [bbox] instances [instances $cell]
        }
    } finally {
        set assembly ""
    }
}

proc rp::assembled {cell} {
    variable record
    return [expr {[info exists record($cell)] && [dict exists $record($cell) assembled]}]
}

proc rp::instances {cell} {
    variable record
    if {![assembled $cell]} {
        error "rp::instances: $cell is not an assembled cell of this session"
    }
    return [dict get $record($cell) instances]
}

# A point of a child cell in the assembly: turned by the orientation, then
# moved to the origin
proc rp::orientPoint {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        h   { return [list [expr {-$x}] $y] }
        v   { return [list $x [expr {-$y}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
    }
}

proc rp::orientBox {orient origin box} {
    lassign $origin ox oy
    lassign $box x0 y0 x1 y1
    lassign [orientPoint $orient $x0 $y0] ax ay
    lassign [orientPoint $orient $x1 $y1] bx by
    return [list [expr {min($ax, $bx) + $ox}] [expr {min($ay, $by) + $oy}] \
        [expr {max($ax, $bx) + $ox}] [expr {max($ay, $by) + $oy}]]
}

# Places CELL as instance NAME with its origin at x y (um)
proc rp::place {name cell x y {orient 0}} {
    variable record
    variable orients
    variable assembly
    set top [current]
    set who rp::place

    # An assembled cell stays current after rp::assemble returns, so the
    # open assembly is asked for rather than the cell's record.
    if {$top ne $assembly} {
        error "$who: $top is not being assembled"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$who: instance name '$name' must be a word of letters, digits and _"
    }
    if {[dict exists [dict get $record($top) instances] $name]} {
        error "$who: $top has an instance $name already"
    }
    if {![info exists record($cell)]} {
        error "$who: cell $cell was not drawn by a generator in this session"
    }
    if {$orient ni $orients} {
        error "$who: orientation '$orient' is not one of: [join $orients {, }]"
    }
    checkOption $who x um {} $x
    checkOption $who y um {} $y
    set origin [list [nm $x] [nm $y]]

    # Magic puts the child's bounding box at the box's lower left corner
    load $cell -silent
    select top cell
    set bbox [lmap v [magic::box values] {expr {$v * [r grid]}}]
    select clear
    load $top -silent
    set placed [orientBox $orient $origin $bbox]
    lassign $placed x0 y0
    setbox $x0 $y0 [expr {$x0 + [r grid]}] [expr {$y0 + [r grid]}]
    if {$orient eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $name
    select clear
    dict set record($top) instances $name [dict create cell $cell origin $origin \
        orient $orient bbox $placed]
    return $placed
}

# A port's box of an instance, in the assembly's nm: {layer x0 y0 x1 y1}.
# With a layer, the first box of the port on that layer.
proc rp::pin {name port {layer ""}} {
    foreach box [pins $name $port] {
        if {$layer eq "" || [lindex $box 0] eq $layer} {
            return $box
        }
    }
    error "rp::pin: port $port of instance $name has no box on $layer"
}

# Every box of an instance's port, in the order the generator labelled them
proc rp::pins {name port} {
    variable record
    set top [current]
    set instances [instances $top]
    if {![dict exists $instances $name]} {
        error "rp::pin: $top has no instance $name"
    }
    set instance [dict get $instances $name]
    set cell [dict get $instance cell]
    set boxes [expr {[dict exists $record($cell) boxes] ? [dict get $record($cell) boxes] : {}}]
    if {![dict exists $boxes $port]} {
        error "rp::pin: $cell has no port $port"
    }
    return [lmap box [dict get $boxes $port] {
        list [lindex $box 0] {*}[orientBox [dict get $instance orient] \
            [dict get $instance origin] [lrange $box 1 end]]
    }]
}

# ---------------------------------------------------------------------------
# Rings and routes from the floorplan
# ---------------------------------------------------------------------------

# Draws the guard ring of a declared part and places it round the part
proc rp::ring {cell part} {
    set item [planItem $cell part $part]
    lassign [dict get $item inner] x0 y0 x1 y1
    set ring ${cell}_ring_$part
    guard_ring $ring -inner_w [fmt [expr {($x1 - $x0) / 1000.0}]] \
        -inner_h [fmt [expr {($y1 - $y0) / 1000.0}]] \
        -width [fmt [expr {[dict get $item width] / 1000.0}]] -gaps [partGaps $item]
    place ring_$part $ring [fmt [expr {$x0 / 1000.0}]] [fmt [expr {$y0 / 1000.0}]]
    return $ring
}

# Draws a declared route and places it at its origin
proc rp::routeAt {cell net} {
    set item [planItem $cell route $net]
    set route ${cell}_route_$net
    shield_route $route {*}[dict get $item args]
    lassign [dict get $item origin] x y
    place route_$net $route [fmt [expr {$x / 1000.0}]] [fmt [expr {$y / 1000.0}]]
    return $route
}

# The record that rp::shield_route makes of a declared route, moved to its
# origin.  The route is drawn in a scratch cell that is deleted again, so
# the record does not depend on the layout's own drawing calls.
proc rp::routeRecord {cell net} {
    variable record
    variable current
    set item [planItem $cell route $net]
    set scratch rp_scratch_route
    if {[lsearch -exact [cellname list allcells] $scratch] >= 0} {
        error "rp::routeRecord: a cell $scratch exists already"
    }
    set outer $current
    shield_route $scratch {*}[dict get $item args]
    set routes [routes $scratch]
    load [lindex [concat [cellname list top] {}] 0] -silent
    abandon $scratch
    if {$outer ne "" && $outer ne $scratch && [lsearch -exact [cellname list allcells] $outer] >= 0} {
        load $outer -silent
        set current $outer
    }
    lassign [dict get $item origin] dx dy
    set moved {}
    foreach route $routes {
        set segments [lmap s [dict get $route segments] {
            lassign $s layer x0 y0 x1 y1
            list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
        }]
        set openings [lmap o [dict get $route openings] {
            lassign $o layer x0 y0 x1 y1
            list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
        }]
        dict set route segments $segments
        dict set route openings $openings
        lappend moved $route
    }
    return $moved
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# A wire of the given width along a path of straight segments (um), each
# point covered by a square end, so that bends close
proc rp::wire {layer width points} {
    set w [nm $width]
    if {$w % (2 * [r grid])} {
        error "rp::wire: width $width um is not a multiple of [fmt [expr {2 * [r grid] / 1000.0}]] um"
    }
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "rp::wire: '$points' is not a path of two or more points"
    }
    set h [expr {$w / 2}]
    set nm [lmap v $points {nm $v}]
    foreach {x0 y0} [lrange $nm 0 end-2] {x1 y1} [lrange $nm 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            error "rp::wire: segment [fmt [expr {$x0 / 1000.0}]] [fmt [expr {$y0 / 1000.0}]] to\
                [fmt [expr {$x1 / 1000.0}]] [fmt [expr {$y1 / 1000.0}]] is not horizontal or vertical"
        }
    }
    for {set i 0} {$i + 3 < [llength $nm]} {incr i 2} {
        lassign [lrange $nm $i [expr {$i + 3}]] x0 y0 x1 y1
        paint $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# The least via stack from one metal to another, centred at x y (um).  The
# metals between the two ends have nothing else joined to them, so the
# stack is grown until they hold their layers' least area.
proc rp::via {from to x y} {
    variable metals
    set size [stackMin $from $to]
    set i0 [lsearch $metals $from]
    set i1 [lsearch $metals $to]
    foreach layer [lrange $metals [expr {$i0 + 1}] [expr {$i1 - 1}]] {
        set size [expr {max($size, int(ceil(sqrt([r $layer.area]))))}]
    }
    set size [expr {int(ceil($size / double(2 * [r grid]))) * 2 * [r grid]}]
    set h [expr {$size / 2}]
    set cx [nm $x]
    set cy [nm $y]
    stack $from $to [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    return [list [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]]
}
