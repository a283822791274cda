# ---------------------------------------------------------------------------
# screen.tcl: device screen over the specification's corners
# ---------------------------------------------------------------------------
#
# Every kit device size the cells use is run at each corner: an .op for
# transistors and res_high_po resistors, then one AC point for MIM
# capacitors.  Each reading is judged against the size's own estimate, a
# transistor's taken at the vth that ngspice prints for it in the same
# run.  A corner's sizes share one deck; a deck that fails is run again
# size by size, so the failing size is named.  A run that cannot be judged
# (no ngspice, no current or vth, an error line) never counts as a pass.

# options are checked by the package's rp::options
set auto_path [linsert $auto_path 0 [file dirname [file dirname [file normalize [info script]]]]]
package require rajprim

namespace eval rp::screen {
    # kit devices screened
    variable prefix       sky130_fd_pr__
    variable kitResistor  {^sky130_fd_pr__res_high_po(_[0-9]+p[0-9]+)?$}
    variable kitCapacitor {^sky130_fd_pr__cap_mim_m3_[12]$}
    # Any other model named like the kit's, near misses included, is an
    # error: a kit device the screen passed over would go unscreened.
    variable kitName      {(?i)^sky130_?fd_?pr}
    # Generators whose cells hold no device.  Their netlists are known by
    # the first line rp::subckt writes, so new sizes need no entry here.
    variable deviceless   {rp::guard_ring rp::shield_route}
    # The passives' terminals and parameters are read from this section of
    # the kit's library.  Every process section includes the same passive
    # models, and a mismatch at another corner still fails in ngspice.
    variable typical tt
    # passive catalogues read so far, by library
    variable kits [dict create]
    # ngspice lines that fail a run
    variable failLines {(?i)\m(error|fatal)\M|could not find a valid modelname|timestep too small|simulation\(s\) aborted}
    # proof that the .spiceinit was read
    variable initMark screen-init
    # capacitor drive, run after the .op
    variable acAmplitude 1
    variable acFrequency 1e6

    # Every reading must lie within this factor of its estimate, either way
    variable factor 3.0

    # Each .op sense source runs from vdd into its device, which carries
    # the current on to ground.  ngspice prints a source's current as the
    # current entering its + node, so every kind of .op line reads positive.
    variable sign {nfet 1 pfet 1 res 1}

    # First-bin constants of each model, .model NAME.1 in
    # continuous/models_fet.spice (nshort_model, nlowvt_model,
    # ntvnative_model, pshort_model, plowvt_model).  That bin is the long,
    # wide one (L 8 to 20 um, W 7 um and up), where u0 describes a plain
    # channel; the short bins' are fitting terms, a few with a negative u0.
    # nfet_03v3_nvt stops at L 0.908 um, so its first bin is L 0.6 to
    # 0.908 um.  Every bin has tnom 30 C.
    #                                u0 (m2/Vs)    ua (m/V)        ub (m/V)2       toxe (m)   vsat (m/s)   ute        at (m/s)
    variable fets {
        sky130_fd_pr__nfet_01v8      { 0.0318614    -7.5866357e-10   1.674192e-18    4.148e-9   8e4          -1.8134    1.4e5}
        sky130_fd_pr__nfet_01v8_lvt  { 0.03198837   -1.3015602e-9    2.67551e-18     4.148e-9   1.6114e5     -1.0777    3.3308e5}
        sky130_fd_pr__nfet_03v3_nvt  { 0.0898544     4.203204e-9     2.98748e-18     1.16e-8    1.139932e5   -1.613     3.726e4}
        sky130_fd_pr__pfet_01v8      { 0.0104766    -5.6585471e-10   9.3302446e-19   4.23e-9    1.603125e5   -0.33954   9.09e4}
        sky130_fd_pr__pfet_01v8_lvt  { 2.5322839e-3 -3.0054e-9       3.0419e-18      4.23e-9    1.2376e5     -0.22271   2.856e5}
    }
    variable fetTnom 30.0
    # ngspice prints vth in the device's own polarity, so an enhancement
    # pfet's reads positive like an nfet's.  The native device's threshold
    # lies near zero and goes negative when hot or short (about -0.3 V at
    # L 0.5 um, ff_hot), which is its normal state and not a fault.
    variable native {sky130_fd_pr__nfet_03v3_nvt}
    # gate oxide permittivity, F/m
    variable oxide [expr {3.9 * 8.854e-12}]

    # res_high_po at tt (continuous/models_resistors.spice with
    # continuous/parameters_res_nom.spice), lengths in um: a body of
    # sheet x (l + length) / weff in series with one head of
    # head / (weff + headWidth), where weff = w + width, less
    # crowding x (crowdingBelow - w) below crowdingBelow.  tc1 and tc2 act
    # on the body only, about tnom (C).
    variable highPo {
        sheet          325.0
        length         0.247
        width          -0.001
        crowding       0.0672
        crowdingBelow  0.69
        head           345.8312
        headWidth      0.1558
        tc1            0.514e-3
        tc2            0.122e-5
        tnom           30.0
    }

    # cap_mim_m3_1 and _2 at tt (continuous/models_capacitors.spice with
    # continuous/parameters_cap_nom.spice): F/um2 over a plate grown by
    # grow um each way
    variable mim {
        area  2e-15
        grow  0.15
    }
}

# ---------------------------------------------------------------------------
# Sizes from netlists
# ---------------------------------------------------------------------------

# Unique kit device sizes, first use kept: dicts {kind fet model w l nf
# from} for transistors, {kind res|cap model [w] l from} for passives
proc rp::screen::sizes {files args} {
    set o [rp::options rp::screen::sizes {{lib word ""}} $args]
    set found [dict create]
    foreach file $files {
        foreach size [FileSizes $file [dict get $o lib]] {
            set id [id $size]
            if {![dict exists $found $id]} {
                dict set found $id $size
            }
        }
    }
    return [dict values $found]
}

proc rp::screen::FileSizes {file lib} {
    variable kitName
    variable deviceless
    if {![file isfile $file]} {
        error "$file: no such netlist"
    }
    set in [open $file r]
    try {
        set text [read $in]
    } finally {
        close $in
    }
    set sizes {}
    foreach {lineNo line} [Statements $text] {
        # comments, dot cards, blank lines
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        # key = value written with spaces
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set head {}
        set params {}
        foreach word $words {
            if {[string first = $word] >= 0 || [llength $params]} {
                lappend params $word
            } else {
                lappend head $word
            }
        }
        if {[llength $head] < 2} {
            continue
        }
        set device [lindex $head 0]
        set model [string tolower [lindex $head end]]
        # a stray word after the model would hide the device
        foreach word [lrange $head 1 end-1] next [lrange $head 2 end] {
            if {[ModelKind [string tolower $word]] ne "" || [regexp $kitName $word]} {
                error "$file:$lineNo: $device: $word is followed by '$next',\
                    not by parameters"
            }
        }
        switch -- [ModelKind $model] {
            fet {
                lappend sizes [Size $file $lineNo $device $model $params]
            }
            res - cap {
                lappend sizes [PassiveSize $file $lineNo $head $model $params $lib]
            }
            default {
                if {[regexp $kitName $model]} {
                    error "$file:$lineNo: $device: the screen cannot judge\
                        [lindex $head end] (it judges [Judged])"
                }
            }
        }
    }

    # only rings and routes may hold no device
    set generator [Generator $file $text]
    if {$generator in $deviceless} {
        if {[llength $sizes]} {
            set size [lindex $sizes 0]
            error "[dict get $size from]: [dict get $size model] in a netlist\
                of $generator, whose cells hold no device"
        }
    } elseif {![llength $sizes]} {
        error "$file: holds no kit device, and is not a netlist that\
            [join $deviceless { or }] wrote for its cell"
    }
    return $sizes
}

# The generator a netlist's first line names, when that line is the one
# rp::subckt writes for this very file; "" otherwise
proc rp::screen::Generator {file text} {
    set first [lindex [split $text \n] 0]
    set pattern {^\* (\S+)\.spice: generated by (\S+)(?: from \S+)? \(rajprim/netlist\.tcl\)$}
    if {![regexp $pattern $first -> cell generator]
            || $cell ne [file rootname [file tail $file]]} {
        return ""
    }
    return $generator
}

# fet, res, cap or "" for a model the screen does not run
proc rp::screen::ModelKind {model} {
    variable fets
    variable kitResistor
    variable kitCapacitor
    if {[dict exists $fets $model]} {
        return fet
    }
    foreach {kind pattern} [list res $kitResistor cap $kitCapacitor] {
        if {[regexp $pattern $model]} {
            return $kind
        }
    }
    return ""
}

# Models the screen judges, for messages
proc rp::screen::Judged {} {
    variable fets
    variable prefix
    set out {}
    foreach model [dict keys $fets] {
        lappend out [string range $model [string length $prefix] end]
    }
    return "[join $out {, }], res_high_po of any kit width and cap_mim_m3_1 and _2"
}

# {lineNo statement ...}: + lines joined to the card above
proc rp::screen::Statements {text} {
    set out {}
    set lineNo 0
    # index of the last card, comments passed over
    set card -1
    foreach line [split $text \n] {
        incr lineNo
        set line [string trim $line]
        if {[string index $line 0] eq "+" && $card >= 0} {
            lset out $card "[lindex $out $card] [string range $line 1 end]"
            continue
        }
        lappend out $lineNo $line
        if {$line ne "" && [string index $line 0] ne "*"} {
            set card [expr {[llength $out] - 1}]
        }
    }
    return $out
}

proc rp::screen::Size {file lineNo device model params} {
    set where "$file:$lineNo: $device"
    set values {}
    foreach param $params {
        if {![regexp {^([^=]+)=(.*)$} $param -> key value]} {
            error "$where: garbled parameter '$param'"
        }
        set key [string tolower $key]
        if {$key ni {w l nf}} {
            continue
        }
        if {[dict exists $values $key]} {
            error "$where: $key is given twice"
        }
        dict set values $key [Positive $where $param $value]
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "$where: $model has no [string toupper $key]"
        }
    }
    if {![dict exists $values nf]} {
        dict set values nf 1
    }
    set nf [dict get $values nf]
    if {![string is integer -strict $nf]} {
        error "$where: nf=$nf is not a whole number of fingers"
    }
    return [dict create kind fet model $model w [dict get $values w] \
        l [dict get $values l] nf $nf from $file:$lineNo]
}

# A passive line checked against the kit's own subcircuit
proc rp::screen::PassiveSize {file lineNo head model params lib} {
    variable typical
    set where "$file:$lineNo: [lindex $head 0]"
    set kit [kit -lib $lib]
    if {![dict exists $kit $model]} {
        error "$where: $model is not a subcircuit of the kit's $typical models"
    }
    set terminals [dict get $kit $model terminals]
    set declared [dict get $kit $model params]
    set nodes [lrange $head 1 end-1]
    if {[llength $nodes] != [llength $terminals]} {
        error "$where: $model takes [llength $terminals] terminals ($terminals),\
            not [llength $nodes]"
    }
    set values {}
    foreach param $params {
        if {![regexp {^([^=]+)=(.*)$} $param -> key value]} {
            error "$where: garbled parameter '$param'"
        }
        set key [string tolower $key]
        # m is ngspice's own multiplier, mult the kit's: neither is a size
        if {$key eq "m"} {
            continue
        }
        if {$key ni $declared} {
            error "$where: [string toupper $key] is not a parameter of $model\
                (the kit's: [join $declared {, }])"
        }
        if {$key ni {w l}} {
            continue
        }
        if {[dict exists $values $key]} {
            error "$where: $key is given twice"
        }
        dict set values $key [Positive $where $param $value]
    }
    set size [dict create kind [ModelKind $model] model $model]
    foreach key {w l} {
        if {$key ni $declared} {
            continue
        }
        if {![dict exists $values $key]} {
            error "$where: $model has no [string toupper $key]"
        }
        dict set size $key [dict get $values $key]
    }
    dict set size from $file:$lineNo
    return $size
}

# Canonical value of a positive number, or an error naming the parameter
proc rp::screen::Positive {where param value} {
    if {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]
            || [scan $value %g] <= 0} {
        error "$where: $param is not a positive number"
    }
    return [Number [scan $value %g]]
}

# Canonical number: 20, 2.5, 0.15
proc rp::screen::Number {value} {
    return [format %.6g $value]
}

proc rp::screen::Kind {who size} {
    if {![dict exists $size kind]} {
        error "$who: size has no kind: $size"
    }
    set kind [dict get $size kind]
    if {$kind ni {fet res cap}} {
        error "$who: kind '$kind' is not fet, res or cap"
    }
    return $kind
}

# A size fit for a deck
proc rp::screen::CheckSize {who size} {
    set keys [dict get {fet {model w l nf} res {model l} cap {model w l}} [Kind $who $size]]
    foreach key $keys {
        if {![dict exists $size $key]} {
            error "$who: size has no $key: $size"
        }
    }
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $size model]]} {
        error "$who: model '[dict get $size model]' is not a name"
    }
    foreach key {w l nf} {
        if {![dict exists $size $key]} {
            continue
        }
        set value [dict get $size $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$who: $key '$value' is not a positive number"
        }
    }
    if {[dict exists $size nf] && ![string is integer -strict [dict get $size nf]]} {
        error "$who: nf '[dict get $size nf]' is not a whole number"
    }
}

# Test-name part: nfet_01v8-w20-l0.15-nf8, res_high_po_0p69-l9.5
proc rp::screen::id {size} {
    variable prefix
    set kind [Kind rp::screen::id $size]
    set model [dict get $size model]
    if {[string match $prefix* $model]} {
        set model [string range $model [string length $prefix] end]
    }
    if {$kind eq "fet"} {
        return "$model-w[dict get $size w]-l[dict get $size l]-nf[dict get $size nf]"
    }
    foreach key {w l} {
        if {[dict exists $size $key]} {
            append model -$key[dict get $size $key]
        }
    }
    return $model
}

# Schematic form, then for a transistor the per-finger form that
# extraction gives
proc rp::screen::forms {size} {
    CheckSize rp::screen::forms $size
    set schematic [dict merge $size {form schematic}]
    if {[dict get $size kind] ne "fet" || [dict get $size nf] == 1} {
        return [list $schematic]
    }
    set w [Number [expr {double([dict get $size w]) / [dict get $size nf]}]]
    set finger [dict merge $size [dict create w $w nf 1 form per-finger]]
    return [list $schematic $finger]
}

# ---------------------------------------------------------------------------
# Estimates
# ---------------------------------------------------------------------------

# Deck line of a size: nfet, pfet, res or cap
proc rp::screen::Line {size} {
    set kind [Kind rp::screen::Line $size]
    if {$kind ne "fet"} {
        return $kind
    }
    return [expr {[string match *pfet* [dict get $size model]] ? "pfet" : "nfet"}]
}

# Expected reading of a size at a corner: {op A}, the .op current signed
# as ngspice prints it, {ac A}, the magnitude at the AC point, or for a
# transistor {fet MODEL W L VDD TEMP}, whose current rp::screen::estimate
# gives from the threshold its run prints
proc rp::screen::expect {corner size} {
    variable sign
    variable acAmplitude
    variable acFrequency
    foreach key {vdd temp} {
        if {![dict exists $corner $key]} {
            error "rp::screen::expect: corner has no $key: $corner"
        }
    }
    CheckSize rp::screen::expect $size
    set model [dict get $size model]
    if {[ModelKind $model] ne [dict get $size kind]} {
        error "rp::screen::expect: the screen cannot judge $model (it judges [Judged])"
    }
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set line [Line $size]
    switch -- $line {
        nfet - pfet {
            return [list fet $model [dict get $size w] [dict get $size l] $vdd $temp]
        }
        res {
            set current [expr {$vdd / [Resistance $size $temp]}]
        }
        cap {
            set capacitance [Capacitance [dict get $size w] [dict get $size l]]
            return [list ac [expr {2 * acos(-1) * $acFrequency * $capacitance * $acAmplitude}]]
        }
    }
    return [list op [expr {[dict get $sign $line] * $current}]]
}

# Signed estimate of an expectation, A.  A transistor's takes the vth
# that its run printed.
proc rp::screen::estimate {expectation {vth ""}} {
    variable sign
    if {![llength $expectation]} {
        error "rp::screen::estimate: no expectation"
    }
    CheckExpectation "rp::screen::estimate: expectation" $expectation
    if {[lindex $expectation 0] ne "fet"} {
        return [lindex $expectation 1]
    }
    lassign $expectation - model w l vdd temp
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $vth]} {
        error "rp::screen::estimate: vth '$vth' of $model is not a number"
    }
    set line [Line [dict create kind fet model $model]]
    return [expr {[dict get $sign $line] * [Drain $model $w $l $vdd $temp $vth]}]
}

# Saturation current at VGS = VDS = vdd, A:
# 0.5 mu Cox (W/L) Veff^2 / (1 + Veff / (Esat L)), where
# Veff = 2 n Ut ln(1 + exp(Vov / (2 n Ut))) is the overdrive carried
# smoothly into weak inversion.  It adds under 0.1 % at 0.4 V of overdrive,
# and keeps a gate a few tens of mV over its threshold (a long pfet at
# ss -40 C) from reading several times its square-law figure.
# vth is the model's own at the operating point, so the check holds the
# current to the device's size and its own threshold.  A wrong threshold
# moves the estimate with the current and is not caught by this alone.
proc rp::screen::Drain {model w l vdd temp vth} {
    variable fets
    variable fetTnom
    variable oxide
    variable native
    lassign [dict get $fets $model] u0 ua ub toxe vsat ute at
    if {$vth <= 0 && $model ni $native} {
        error "vth of $model is $vth V: ngspice prints an enhancement\
            transistor's threshold positive, a pfet's too"
    }
    set overdrive [expr {$vdd - $vth}]
    if {$overdrive <= 0} {
        error "vth of $model is $vth V, at or above vdd $vdd V: the device is not on"
    }

    # mobility at the gate field (mobmod 0, Vbs 0) and temperature
    set field [expr {($vdd + abs($vth)) / $toxe}]
    set warmth [expr {($temp + 273.15) / ($fetTnom + 273.15)}]
    set mobility [expr {$u0 / (1 + $ua * $field + $ub * $field ** 2) * $warmth ** $ute}]

    # velocity saturation over L
    set velocity [expr {$vsat - $at * ($warmth - 1)}]
    if {$velocity <= 0} {
        error "$model: vsat falls to $velocity m/s at $temp C"
    }
    set esat [expr {2 * $velocity / $mobility}]
    set cox [expr {$oxide / $toxe}]

    # weak-inversion smoothing, slope factor 1.3
    set knee [expr {2 * 1.3 * 8.617333e-5 * ($temp + 273.15)}]
    set overdrive [expr {$overdrive + $knee * log(1 + exp(-$overdrive / $knee))}]
    return [expr {0.5 * $mobility * $cox * $w / $l * $overdrive ** 2
        / (1 + $overdrive / ($esat * $l * 1e-6))}]
}

# res_high_po at TEMP C, ohm; the width is W or the model name's
proc rp::screen::Resistance {size temp} {
    variable highPo
    dict with highPo {}
    set model [dict get $size model]
    if {[dict exists $size w]} {
        set w [dict get $size w]
    } elseif {[regexp {_([0-9]+)p([0-9]+)$} $model -> units decimals]} {
        set w [expr {double("$units.$decimals")}]
    } else {
        error "rp::screen: $model has no width, given or in its name"
    }
    set weff [expr {$w + $width - $crowding * max($crowdingBelow - $w, 0)}]
    set delta [expr {$temp - $tnom}]
    set body [expr {$sheet * ([dict get $size l] + $length) / $weff
        * (1 + $tc1 * $delta + $tc2 * $delta ** 2)}]
    return [expr {$head / ($weff + $headWidth) + $body}]
}

# MIM capacitance, F, of a W x L um plate
proc rp::screen::Capacitance {w l} {
    variable mim
    dict with mim {}
    return [expr {$area * ($w + $grow) * ($l + $grow)}]
}

# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------

proc rp::screen::Library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "rp::screen: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# Model lines of a corner: the process section, its passives swapped
proc rp::screen::models {corner args} {
    set o [rp::options rp::screen::models {{lib word ""}} $args]
    set lib [dict get $o lib]
    if {$lib eq ""} {
        set lib [Library]
    }
    foreach key {name process res cap} {
        if {![dict exists $corner $key]} {
            error "rp::screen::models: corner has no $key: $corner"
        }
    }
    set process [dict get $corner process]
    if {![regexp {^[A-Za-z0-9_]+$} $process]} {
        error "rp::screen::models: process '$process' is not a section name"
    }
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {($res eq "typ") != ($cap eq "typ")} {
        error "rp::screen::models: corner [dict get $corner name] pairs res $res with cap $cap"
    }
    set lines [Section $lib $process]

    # passive corner files in place of the typical ones
    if {$res ne "typ"} {
        set swaps [list \
            continuous/parameters_res_nom.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_nom.spice continuous/parameters_cap_$cap.spice \
            rescap/res_typical__cap_typical.spice rescap/res_${res}__cap_$cap.spice \
            rescap/res_typical__cap_typical__lin.spice rescap/res_${res}__cap_${cap}__lin.spice]
        foreach {from to} $swaps {
            set at [lsearch -exact $lines ".include $from"]
            if {$at < 0} {
                error "$lib: section $process has no .include $from to swap"
            }
            lset lines $at ".include $to"
        }
    }

    # includes resolved against the library's folder
    set folder [file dirname [file normalize $lib]]
    set out {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set path [file join $folder [string trim $path {"'}]]
            if {![file isfile $path]} {
                error "$lib: section $process includes $path, which is missing"
            }
            set line ".include $path"
        }
        lappend out $line
    }
    return $out
}

# Lines of .lib SECTION: .param and .include only
proc rp::screen::Section {lib section} {
    if {![file isfile $lib]} {
        error "$lib: no such model library"
    }
    set in [open $lib r]
    try {
        set text [read $in]
    } finally {
        close $in
    }
    set inside 0
    set lines {}
    set lineNo 0
    foreach line [split $text \n] {
        incr lineNo
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+$section\$" $line]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase "^\\.endl(\\s+$section)?\$" $line]} {
            if {![llength $lines]} {
                error "$lib: section $section is empty"
            }
            return $lines
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^\.(param|include)\s} $line]} {
            error "$lib:$lineNo: unexpected line in section $section: $line"
        }
        lappend lines $line
    }
    if {$inside} {
        error "$lib: section $section has no .endl"
    }
    error "$lib: no section $section"
}

# Passive subcircuits of the kit's typical section and every file it
# includes: dict model -> {terminals {..} params {..}}
proc rp::screen::kit {args} {
    variable typical
    variable kits
    set o [rp::options rp::screen::kit {{lib word ""}} $args]
    set lib [dict get $o lib]
    if {$lib eq ""} {
        set lib [Library]
    }
    set key [file normalize $lib]
    if {[dict exists $kits $key]} {
        return [dict get $kits $key]
    }

    # includes, breadth first, each file read once
    set queue {}
    foreach line [Section $lib $typical] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            lappend queue [list [file join [file dirname $key] [string trim $path {"'}]] \
                "$lib: section $typical"]
        }
    }
    set found [dict create]
    set read [dict create]
    while {[llength $queue]} {
        lassign [lindex $queue 0] file parent
        set queue [lrange $queue 1 end]
        set file [file normalize $file]
        if {[dict exists $read $file]} {
            continue
        }
        dict set read $file 1
        if {![file isfile $file]} {
            error "$parent includes $file, which is missing"
        }
        set in [open $file r]
        try {
            set text [read $in]
        } finally {
            close $in
        }
        foreach {- path} [regexp -all -inline -line -nocase {^\s*\.include\s+(\S+)} $text] {
            lappend queue [list [file join [file dirname $file] [string trim $path {"'}]] $file]
        }

        # cards are joined only where a passive is defined
        set passive 0
        foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            if {[ModelKind [string tolower $name]] in {res cap}} {
                set passive 1
                break
            }
        }
        if {!$passive} {
            continue
        }
        foreach {lineNo card} [Statements $text] {
            if {![regexp -nocase {^\.subckt\s} $card]} {
                continue
            }
            regsub -all {\s*=\s*} $card = card
            set words [lrange [regexp -all -inline {\S+} $card] 1 end]
            set model [string tolower [lindex $words 0]]
            if {[ModelKind $model] ni {res cap}} {
                continue
            }
            set terminals {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[string tolower $word] eq "params:"} {
                    continue
                }
                if {[regexp {^([^=]+)=} $word -> name]} {
                    lappend params [string tolower $name]
                } elseif {[llength $params]} {
                    error "$file:$lineNo: subcircuit $model has a terminal after its parameters"
                } else {
                    lappend terminals [string tolower $word]
                }
            }
            set entry [dict create terminals $terminals params $params]
            if {[dict exists $found $model] && [dict get $found $model] ne $entry} {
                error "$file:$lineNo: subcircuit $model is defined again, differently"
            }
            dict set found $model $entry
        }
    }
    if {![dict size $found]} {
        error "$lib: section $typical defines none of the screen's passives"
    }
    dict set kits $key $found
    return $found
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# One deck: each size on its own nodes, one 0 V sense source each
proc rp::screen::deck {corner sizes args} {
    variable initMark
    variable acAmplitude
    variable acFrequency
    set o [rp::options rp::screen::deck {{lib word ""}} $args]
    foreach key {name process vdd temp res cap} {
        if {![dict exists $corner $key]} {
            error "rp::screen::deck: corner has no $key: $corner"
        }
    }
    lassign [lmap key {name process vdd temp res cap} {dict get $corner $key}] \
        name process vdd temp res cap
    set text "* device screen at corner $name\n"
    append text "* $process, res $res, cap $cap, $temp C, vdd $vdd V\n\n"
    append text [join [models $corner -lib [dict get $o lib]] \n]\n\n
    append text ".temp $temp\n"
    append text "vdd vdd 0 $vdd\n"

    set devices ""
    set dc {}
    set ac {}
    set thresholds [dict create]
    set k 0
    foreach size $sizes {
        incr k
        CheckSize rp::screen::deck $size
        set model [dict get $size model]
        set geometry {}
        foreach {key name} {w W l L nf nf} {
            if {[dict exists $size $key]} {
                lappend geometry $name=[dict get $size $key]
            }
        }
        set geometry [join $geometry]
        set from [expr {[dict exists $size from] ? " from [dict get $size from]" : ""}]
        append devices "\n* [id $size]$from\n"
        # every .op sense source from vdd into its device
        switch -- [Line $size] {
            pfet {
                # d=g=0, s=b=vdd
                append devices "xd$k 0 0 s$k s$k $model $geometry\n"
                append devices "vs$k vdd s$k 0\n"
                lappend dc $k
                dict set thresholds $k $model
            }
            nfet {
                # d=g=vdd, s=b=0
                append devices "xd$k d$k d$k 0 0 $model $geometry\n"
                append devices "vs$k vdd d$k 0\n"
                lappend dc $k
                dict set thresholds $k $model
            }
            res {
                # r0 on vdd, r1 and body on 0
                append devices "xd$k r$k 0 0 $model $geometry\n"
                append devices "vs$k vdd r$k 0\n"
                lappend dc $k
            }
            cap {
                append devices "xd$k c$k 0 $model $geometry\n"
                append devices "vs$k ac c$k 0\n"
                lappend ac $k
            }
        }
    }
    if {[llength $ac]} {
        append text "vac ac 0 dc 0 ac $acAmplitude\n"
    }
    append text $devices

    append text "\n.control\n"
    append text "echo $initMark \$num_threads\n"
    append text "op\n"
    foreach i $dc {
        append text "print i(vs$i)\n"
        # the kit's subcircuit names its device m<model>
        if {[dict exists $thresholds $i]} {
            append text "print @m.xd$i.m[dict get $thresholds $i]\[vth\]\n"
        }
    }
    if {[llength $ac]} {
        append text "ac lin 1 $acFrequency $acFrequency\n"
        foreach i $ac {
            append text "print mag(i(vs$i))\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Per size, in order: ok or the reason it failed.  EXPECTED holds one
# expectation per size, as rp::screen::expect gives it, or {} for a size
# the screen cannot judge.
proc rp::screen::judge {log status expected} {
    return [lindex [Verdicts $log $status $expected] 1]
}

# {general verdicts}: the failures of the whole run, then each size's
# verdict
proc rp::screen::Verdicts {log status expected} {
    variable failLines
    variable initMark
    set general {}
    if {[string is integer -strict $status] && $status != 0} {
        lappend general "ngspice exited with status $status"
    } elseif {$status ne "0"} {
        lappend general "ngspice $status"
    }
    set currents [dict create]
    set thresholds [dict create]
    # device -> why its vth cannot be used
    set faults [dict create]
    set init ""
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp $failLines $line]} {
            if {$line ni $general} {
                lappend general $line
            }
            continue
        }
        if {[regexp "^$initMark\\s+(.*)\$" $line -> init]} {
            continue
        }
        if {[catch {CurrentLine $line} reading]} {
            lappend general $reading
            continue
        }
        if {[llength $reading]} {
            lassign $reading k value ac
            if {[dict exists $currents $k]} {
                lappend general "current of vs$k printed twice"
                continue
            }
            dict set currents $k [list $value $ac]
            continue
        }

        # A garbled vth line that names its device fails that device only.
        if {[catch {VthLine $line} reading]} {
            if {[regexp -nocase {^@m\.xd(\d+)\.} $line -> k]} {
                dict set faults [scan $k %d] $reading
            } else {
                lappend general $reading
            }
            continue
        }
        if {[llength $reading]} {
            lassign $reading k model value
            if {[dict exists $thresholds $k]} {
                dict set faults $k "vth of device $k printed twice"
                continue
            }
            dict set thresholds $k [list $model $value]
        }
    }
    # an aborted run never reaches the mark
    if {![llength $general] && $init ne "1"} {
        lappend general "ngspice did not run on one thread from the screen's .spiceinit"
    }
    set results {}
    set k 0
    foreach expectation $expected {
        incr k
        CheckExpectation "rp::screen::judge: expectation of device $k" $expectation
        if {[llength $general]} {
            lappend results [join [lrange $general 0 5] "; "]
        } elseif {![dict exists $currents $k]} {
            lappend results "no current printed for device $k"
        } elseif {[dict exists $faults $k]} {
            lappend results [dict get $faults $k]
        } else {
            set threshold [expr {[dict exists $thresholds $k] ? [dict get $thresholds $k] : {}}]
            lappend results [Reading $k $expectation {*}[dict get $currents $k] $threshold]
        }
    }
    return [list $general $results]
}

proc rp::screen::CheckExpectation {who expectation} {
    variable fets
    if {![llength $expectation]} {
        return
    }
    lassign $expectation analysis
    if {$analysis eq "fet"} {
        lassign $expectation - model w l vdd temp
        set good [expr {[llength $expectation] == 6 && [dict exists $fets $model]}]
        foreach value [list $w $l $vdd] {
            if {![string is double -strict $value] || $value <= 0} {
                set good 0
            }
        }
        if {![string is double -strict $temp]} {
            set good 0
        }
    } else {
        set estimate [lindex $expectation 1]
        set good [expr {[llength $expectation] == 2 && $analysis in {op ac}
            && [string is double -strict $estimate] && $estimate != 0
            && ($analysis eq "op" || $estimate > 0)}]
    }
    if {!$good} {
        error "$who is not {op A} with A not 0, {ac A} with A above 0, or\
            {fet MODEL W L VDD TEMP} of a transistor the screen judges: '$expectation'"
    }
}

# {estimate note} of device K, or an error giving why it has none.
# THRESHOLD is the {model vth} its run printed, {} for none.
proc rp::screen::DeviceEstimate {k expectation threshold} {
    if {[lindex $expectation 0] ne "fet"} {
        if {[llength $threshold]} {
            error "device $k printed a vth, but is not a transistor"
        }
        return [list [lindex $expectation 1] ""]
    }
    set model [lindex $expectation 1]
    if {![llength $threshold]} {
        error "no vth printed for device $k"
    }
    lassign $threshold printed vth
    if {$printed ne $model} {
        error "device $k printed the vth of $printed, not of its $model"
    }
    if {[catch {estimate $expectation $vth} current]} {
        error "device $k: $current"
    }
    return [list $current " at vth $vth V"]
}

# ok, or why a printed current is not its estimate's
proc rp::screen::Reading {k expectation value ac threshold} {
    variable factor
    if {![llength $expectation]} {
        return "device $k has no estimate: the screen cannot judge its model"
    }
    set analysis [lindex $expectation 0]
    if {$analysis in {op fet} && $ac} {
        return "device $k printed an AC magnitude, not its .op current"
    }
    if {$analysis eq "ac" && !$ac} {
        return "device $k printed an .op current, not its AC magnitude"
    }
    if {[catch {DeviceEstimate $k $expectation $threshold} found]} {
        return $found
    }
    lassign $found estimate note
    set what [expr {$ac ? "AC current" : "current"}]
    set ratio [expr {$value / $estimate}]
    if {$ratio < 0} {
        return [format "current of device %d is %s A, the wrong sign for its deck line,\
            which gives %+.4e A%s" $k $value $estimate $note]
    }
    if {$ratio >= 1.0 / $factor && $ratio <= $factor} {
        return ok
    }
    return [format "%s of device %d is %s A, %.3g times its estimate of %.4e A%s\
        (1/%g to %g allowed)" $what $k $value $ratio $estimate $note $factor $factor]
}

# {device value ac} of a printed current, {} for any other line
proc rp::screen::CurrentLine {line} {
    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?}
    if {[regexp -nocase {^i\(vs\d} $line]} {
        set pattern "^i\\(vs(\\d+)\\)\\s*=\\s*(\[+-\]?$number)\$"
        set ac 0
    } elseif {[regexp -nocase {^mag\(i\(vs\d} $line]} {
        # a magnitude has no sign
        set pattern "^mag\\(i\\(vs(\\d+)\\)\\)\\s*=\\s*($number)\$"
        set ac 1
    } else {
        return {}
    }
    # a current line must parse whole
    if {![regexp -nocase $pattern $line -> k value]} {
        error "unparsed current line: $line"
    }
    return [list $k $value $ac]
}

# {device model vth} of a printed threshold, {} for any other line
proc rp::screen::VthLine {line} {
    # the deck prints no other device parameter
    if {[string index $line 0] ne "@"} {
        return {}
    }
    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?}
    set pattern "^@m\\.xd(\\d+)\\.m(\[a-z0-9_\]+)\\\[vth\\\]\\s*=\\s*(\[+-\]?$number)\$"
    if {![regexp -nocase $pattern $line -> k model value]} {
        error "unparsed vth line: $line"
    }
    return [list [scan $k %d] [string tolower $model] $value]
}

# Currents a run printed: dict device -> A (AC magnitudes included)
proc rp::screen::currents {log} {
    set out [dict create]
    foreach line [split $log \n] {
        set reading [CurrentLine [string trim $line]]
        if {![llength $reading]} {
            continue
        }
        lassign $reading k value
        if {[dict exists $out $k]} {
            error "rp::screen: current of vs$k printed twice"
        }
        dict set out $k $value
    }
    return $out
}

# Thresholds a run printed: dict device -> {model vth}
proc rp::screen::thresholds {log} {
    set out [dict create]
    foreach line [split $log \n] {
        set reading [VthLine [string trim $line]]
        if {![llength $reading]} {
            continue
        }
        lassign $reading k model value
        if {[dict exists $out $k]} {
            error "rp::screen: vth of device $k printed twice"
        }
        dict set out $k [list $model $value]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc rp::screen::Program {name} {
    global env
    if {[string first / $name] >= 0} {
        if {[file executable $name] && [file isfile $name]} {
            return [file normalize $name]
        }
        error "rp::screen: $name is not an executable file"
    }
    set path [expr {[info exists env(PATH)] ? $env(PATH) : ""}]
    foreach folder [split $path :] {
        set file [file join $folder $name]
        if {$folder ne "" && [file isfile $file] && [file executable $file]} {
            return $file
        }
    }
    error "rp::screen: $name is not on PATH: the screen cannot run"
}

# Starts ngspice -b on a fresh run folder; returns the job.  The run has
# no time limit.  Its .op and AC point end within ngspice's own iteration
# limits (itl1, gmin and source stepping), and a hang is left to CI's job
# limit, which fails the run.
proc rp::screen::Launch {dir deck modcheck program} {
    global env
    set dir [file normalize $dir]
    # clears only what was a run folder
    if {[llength [glob -nocomplain -directory $dir *]]
            && ![file isfile [file join $dir deck.spice]]} {
        error "rp::screen: $dir is not a run folder of the screen; not clearing it"
    }
    file delete -force $dir
    file mkdir [file join $dir init]
    # one thread; found through SPICE_USERINIT_DIR only
    set init "set num_threads=1\nset ngbehavior=hsa\n"
    if {!$modcheck} {
        append init "set ng_nomodcheck\n"
    }
    Write [file join $dir init .spiceinit] $init
    Write [file join $dir deck.spice] $deck

    set command [list {*}$program -b deck.spice]
    set here [pwd]
    set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? [list $env(SPICE_USERINIT_DIR)] : {}}]
    set env(SPICE_USERINIT_DIR) [file join $dir init]
    # the run's side files land in its own folder
    cd $dir
    # Warnings go to their own file: written unbuffered into the same pipe,
    # they can land inside a printed line and change its number.
    try {
        set chan [open |[list {*}$command << "" 2> [file join $dir ngspice.err]] r]
    } finally {
        cd $here
        if {[llength $saved]} {
            set env(SPICE_USERINIT_DIR) [lindex $saved 0]
        } else {
            unset env(SPICE_USERINIT_DIR)
        }
    }
    return [dict create chan $chan dir $dir]
}

# Waits for a job; returns {log status}, the log being the output and
# then the warnings
proc rp::screen::Collect {job} {
    set chan [dict get $job chan]
    set log [read $chan]
    set status 0
    try {
        close $chan
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {- options} {
        # a crash: killed by its signal
        set status "killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set status "failed: $message"
    }
    set errors [file join [dict get $job dir] ngspice.err]
    if {![file isfile $errors]} {
        error "rp::screen: $errors is missing after the run"
    }
    set in [open $errors r]
    try {
        append log \n [read $in]
    } finally {
        close $in
    }
    Write [file join [dict get $job dir] ngspice.log] $log
    return [list $log $status]
}

proc rp::screen::Write {file text} {
    set out [open $file w]
    try {
        puts -nonewline $out $text
    } finally {
        close $out
    }
}

# Runs tasks {dir deck expected} at most WORKERS at once; {general
# verdicts} of each, in order
proc rp::screen::Pool {tasks workers modcheck program} {
    set results {}
    set running {}
    set next 0
    try {
        while {[llength $results] < [llength $tasks]} {
            while {[llength $running] < $workers && $next < [llength $tasks]} {
                lassign [lindex $tasks $next] dir deck expected
                lappend running [list [Launch $dir $deck $modcheck $program] $expected]
                incr next
            }
            lassign [lindex $running 0] job expected
            set running [lrange $running 1 end]
            lassign [Collect $job] log status
            lappend results [Verdicts $log $status $expected]
        }
    } on error {message options} {
        # no run left behind
        foreach entry $running {
            catch {Collect [lindex $entry 0]}
        }
        return -options $options $message
    }
    return $results
}

# Runs {corner folder} pairs; a failed shared deck is split size by size
proc rp::screen::Runs {places sizes o} {
    set program [Program [dict get $o ngspice]]
    set workers [dict get $o workers]
    set modcheck [dict get $o modcheck]
    set lib [dict get $o lib]
    set unique [dict create]
    foreach size $sizes {
        CheckSize rp::screen $size
        if {![dict exists $unique [id $size]]} {
            dict set unique [id $size] $size
        }
    }
    if {![dict size $unique]} {
        error "rp::screen: no sizes to screen"
    }
    set sizes [dict values $unique]

    # A size the screen has no estimate for is still run, so that ngspice
    # can name what is wrong with it, but it never passes.
    set tasks {}
    foreach place $places {
        lassign $place corner folder
        set expected [lmap size $sizes {
            expr {[ModelKind [dict get $size model]] eq [dict get $size kind]
                ? [expect $corner $size] : {}}
        }]
        lappend tasks [list $folder [deck $corner $sizes -lib $lib] $expected]
    }
    set shared [Pool $tasks $workers $modcheck $program]

    # only a run that failed as a whole is split
    set out [dict create]
    set alone {}
    set where {}
    foreach place $places task $tasks result $shared {
        lassign $place corner folder
        lassign $result general verdicts
        set name [dict get $corner name]
        dict set out $name [dict create]
        foreach size $sizes verdict $verdicts expectation [lindex $task 2] {
            set id [id $size]
            dict set out $name $id $verdict
            if {[llength $general] && [llength $sizes] > 1} {
                lappend alone [list [file join $folder $id] \
                    [deck $corner [list $size] -lib $lib] [list $expectation]]
                lappend where [list $name $id]
            }
        }
    }
    foreach key $where result [Pool $alone $workers $modcheck $program] {
        dict set out {*}$key [lindex $result 1 0]
    }
    return $out
}

# One corner in run folder DIR: dict id -> ok or the ngspice error text
proc rp::screen::run {corner sizes dir args} {
    set spec {{modcheck bool 1} {ngspice word ngspice} {workers int 2 {1 64}} {lib word ""}}
    set o [rp::options rp::screen::run $spec $args]
    set out [Runs [list [list $corner $dir]] $sizes $o]
    return [dict get $out [dict get $corner name]]
}

# All corners, run folder DIR/CORNER each: dict corner -> id -> verdict
proc rp::screen::sweep {corners sizes dir args} {
    set spec {{modcheck bool 1} {ngspice word ngspice} {workers int 2 {1 64}} {lib word ""}}
    set o [rp::options rp::screen::sweep $spec $args]
    if {![llength $corners]} {
        error "rp::screen: no corners to screen"
    }
    set places {}
    foreach corner $corners {
        lappend places [list $corner [file join $dir [dict get $corner name]]]
    }
    return [Runs $places $sizes $o]
}
