# ---------------------------------------------------------------------------
# tech.tcl: SKY130 periphery rule values used by the generators
# ---------------------------------------------------------------------------
#
# Every value is in nanometres (areas in nm2) and carries the rule's name in
# the SkyWater SKY130 periphery design rules, or the model for a length that
# only the kit's SPICE models bound.  No other file holds a rule value.  The
# via table in draw.tcl holds the sizes of Magic's contact areas and their
# metal margins, which come from Magic's sky130A tech file rather than from
# the rule manual.

namespace eval rp {
    variable rule
    array set rule {}
}

proc rp::defrule {name value ruleName} {
    variable rule
    variable ruleSource
    set rule($name) $value
    set ruleSource($name) $ruleName
}

# grid
rp::defrule grid                 5 "x.1"

# diffusion and tap
rp::defrule diff.width         150 "difftap.1"
rp::defrule fet.width.min      420 "difftap.2"
rp::defrule diff.space         270 "difftap.3"
rp::defrule diff.tap.space     270 "difftap.3"
rp::defrule nwell.pdiff.encl   180 "difftap.8"
rp::defrule nwell.ndiff.space  340 "difftap.9"
rp::defrule nwell.ntap.encl    180 "difftap.10"
rp::defrule nwell.ptap.space   130 "difftap.11"
rp::defrule nwell.width        840 "nwell.1"
rp::defrule nwell.space       1270 "nwell.2a"

# deep n-well
rp::defrule dnwell.width      3000 "dnwell.2"
rp::defrule dnwell.space      6300 "dnwell.3"
rp::defrule nwell.dnwell.out   400 "nwell.5"
rp::defrule nwell.dnwell.in   1030 "nwell.6"
rp::defrule dnwell.nwell.space 4500 "nwell.7"

# thick oxide (HVI).  For a thick-oxide device an mv. rule replaces the
# rule of the same name without the prefix.
rp::defrule mv.diff.tap.space  370 "hvdifftap.15b"
rp::defrule mvfet.l.min        500 "hvpoly.13"

# latch-up, from the centre of a tap contact
rp::defrule ptap.ndiff.reach 15000 "LU.2"
rp::defrule ntap.pdiff.reach 15000 "LU.3"

# poly
rp::defrule poly.width         150 "poly.1a"
rp::defrule pfetlvt.l.min      350 "poly.1b"
rp::defrule poly.space         210 "poly.2"
rp::defrule poly.diff.space     75 "poly.4"
rp::defrule poly.tap.space      55 "poly.5"
rp::defrule diff.ext.gate      250 "poly.7"
rp::defrule poly.endcap        130 "poly.8"

# lengths the kit's models cover
rp::defrule nvt.l.max          900 "nfet_03v3_nvt model bins"

# precision poly resistor
rp::defrule hrpoly.width       350 "P+ poly.1a"
rp::defrule hrpoly.space       480 "poly.9"
rp::defrule hrpoly.licon.len  2000 "licon.1c"

# licon
rp::defrule licon.size         170 "licon.1"
rp::defrule licon.space        170 "licon.2"
rp::defrule diff.licon.encl     40 "licon.5a"
rp::defrule diff.licon.encl1    60 "licon.5c"
rp::defrule tap.licon.encl1    120 "licon.7"
rp::defrule poly.licon.encl     50 "licon.8"
rp::defrule poly.licon.encl1    80 "licon.8a"
rp::defrule licon.gate.space    55 "licon.11"
rp::defrule npc.gate.space      90 "licon.15"
rp::defrule pc.diff.space      190 "licon.14"

# local interconnect
rp::defrule li.width           170 "li.1"
rp::defrule li.space           170 "li.3"
rp::defrule li.licon.encl1      80 "li.5"
rp::defrule li.area          56100 "li.6"

# mcon and met1
rp::defrule mcon.size          170 "ct.1"
rp::defrule mcon.space         190 "ct.2"
rp::defrule m1.width           140 "m1.1"
rp::defrule m1.space           140 "m1.2"
rp::defrule m1.mcon.encl        30 "m1.4"
rp::defrule m1.mcon.encl1       60 "m1.5"
rp::defrule m1.area          83000 "m1.6"
rp::defrule m1.space.wide      280 "m1.3b"

# via and met2
rp::defrule via.size           150 "via.1a"
rp::defrule via.space          170 "via.2"
rp::defrule m1.via.encl         55 "via.4a"
rp::defrule m1.via.encl1        85 "via.5a"
rp::defrule m2.width           140 "m2.1"
rp::defrule m2.space           140 "m2.2"
rp::defrule m2.via.encl         55 "m2.4"
rp::defrule m2.via.encl1        85 "m2.5"
rp::defrule m2.area          67600 "m2.6"
rp::defrule m2.wide           3000 "m2.3b"
rp::defrule m2.space.wide      280 "m2.3b"

# via2 and met3
rp::defrule via2.size          200 "via2.1a"
rp::defrule via2.space         200 "via2.2"
rp::defrule m2.via2.encl        40 "via2.4"
rp::defrule m2.via2.encl1       85 "via2.5"
rp::defrule m3.width           300 "m3.1"
rp::defrule m3.space           300 "m3.2"
rp::defrule m3.via2.encl        65 "m3.4"
rp::defrule m3.area         240000 "m3.6"
rp::defrule m3.space.wide      400 "m3.3d"

# via3 and met4
rp::defrule via3.size          200 "via3.1"
rp::defrule via3.space         200 "via3.2"
rp::defrule m3.via3.encl        60 "via3.4"
rp::defrule m3.via3.encl1       90 "via3.5"
rp::defrule m4.width           300 "m4.1"
rp::defrule m4.space           300 "m4.2"
rp::defrule m4.via3.encl        65 "m4.3"
rp::defrule m4.area         240000 "m4.4a"

# MIM capacitor
rp::defrule capm.m3.encl       140 "capm.3"
rp::defrule capm.via3.encl     140 "capm.4"

# via4 and met5
rp::defrule via4.size          800 "via4.1"
rp::defrule via4.space         800 "via4.2"
rp::defrule m4.via4.encl       190 "via4.4"
rp::defrule m5.width          1600 "m5.1"
rp::defrule m5.space          1600 "m5.2"
rp::defrule m5.via4.encl       310 "m5.3"
rp::defrule m5.area        4000000 "m5.4"

# rp::r name: one rule value, an error for a name that was never defined
proc rp::r {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "rp: no rule named $name in tech.tcl"
    }
    return $rule($name)
}

# rp::ruleName name: the design rule manual's name of a rule value
proc rp::ruleName {name} {
    variable ruleSource
    if {![info exists ruleSource($name)]} {
        error "rp: no rule named $name in tech.tcl"
    }
    return $ruleSource($name)
}
