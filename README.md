# rajprim

rajprim is a library of parameterised layout primitives for quiet receive front ends on the
SKY130 process, written as Magic Tcl generators. Each generator validates its options, draws one
cell, records every device it draws and writes the cell's SPICE subcircuit from that record, so a
primitive's netlist always comes from the code that drew it. The library is proven by the receive
mixer core of a switch-channel FMCW receiver (2.4 GHz LO, 10 MHz IF, 1.2 V analog supply), which
is built from these primitives and signed off over corners and mismatch after extraction.

## 1. Cells

Every primitive below is a signed-off cell: it passes signoff's DRC (the kit's KLayout deck and
Magic's full rules), LVS and extraction, except that signoff's LVS cannot judge a cell without
devices. The LVS of each guard ring and shielded route therefore stands open as a `tool:` row in
`signoff/pending`, with the project's own connectivity case in its place. The rest of the
specification's cells are listed as open there too. Each generator is also signed off at the
limits of its options, in the cells of section 1.6.

The table gives each cell with signoff's figures from `make test` at commit 6dab9f8, and for
rp_switch_array_nvt at commit b11d1ad (area of the bounding box in um2, wiring capacitance of
the extracted netlist in fF).

| cell | generator | what | area | wiring |
|---|---|---|---|---|
| rp_switch_array | rp::switch_array | the mixer's nfet switch, nfet_01v8 W 20 um (8 x 2.5 um), L 0.15 um, gate bars at both ends, p+ tap ring | 31.7 | 10.6 |
| rp_switch_array_p40 | rp::switch_array | the pfet switch, pfet_01v8 W 40 um (16 x 2.5 um), L 0.15 um, n+ tap ring in its n-well | 51.0 | 27.6 |
| rp_switch_array_plvt40 | rp::switch_array | the lvt pfet switch, pfet_01v8_lvt W 40 um (16 x 2.5 um), L 0.35 um | 67.9 | 32.3 |
| rp_switch_array_w10 | rp::switch_array | a wide-finger nfet switch, nfet_01v8 W 40 um (4 x 10 um), L 0.15 um | 56.0 | 18.3 |
| rp_switch_array_nvt | rp::switch_array | the bias generator's source follower, native nfet_03v3_nvt W 10 um (2 x 5 um), L 0.9 um, thick-oxide p+ tap ring | 43.0 | 7.4 |
| rp_dnw_nfet | rp::dnw_nfet | the quad's nfet switch, nfet_01v8 W 10 um (4 x 2.5 um), L 0.15 um, in an isolated p-well | 58.5 | 20.5 |
| rp_dnw_nfet_w20 | rp::dnw_nfet | the same in W 20 um (8 x 2.5 um) | 72.3 | 28.3 |
| rp_pair | rp::pair | the bias generator's matched pair, nfet_01v8_lvt W 4 um (2 x 2 um) each, L 0.5 um, ABBA | 32.5 | 7.5 |
| rp_pair_p | rp::pair | a pfet_01v8_lvt pair, W 4 um (2 x 2 um) each, L 0.35 um, ABBA | 29.2 | 11.8 |
| rp_pair_cc2 | rp::pair | a two-row common-centroid nfet_01v8_lvt pair, W 8 um (4 x 2 um) each, L 0.5 um | 58.9 | 19.2 |
| rp_ccmirror | rp::ccmirror | a 1:1 pfet_01v8 mirror, W 8 um (4 x 2 um) each, L 1 um | 74.4 | 31.6 |
| rp_ccmirror_1to4 | rp::ccmirror | a 1:4 pfet_01v8 mirror with one output of W 32 um, L 1 um | 147.5 | 65.6 |
| rp_guard_ring | rp::guard_ring | p+ substrate ring round a 20 x 20 um box, a met2 gap for one crossing | 559.3 | 0.0 |
| rp_guard_ring_gap3 | rp::guard_ring | the same ring with gaps on met2, met3 and met4 | 559.3 | 0.0 |
| rp_shield_route | rp::shield_route | VN on met2, 0.5 um wide, 40 um then 20 um, shielded by VSS on met1, met2 and met3, ending on met1 and met4 | 913.8 | 23.6 |
| rp_moscap_10p | rp::moscap | VN decoupling, nfet_01v8 gate capacitance, 5 rows of 10 gates of 8 x 4 um, 10.4 pF at VGS 0.6 V | 2159.3 | 162.8 |
| rp_polyres_20k | rp::polyres | bias resistor, res_high_po 0.69 um wide, 4 segments of 9.5 um in series, 20.0 kohm at tt | 97.7 | 4.3 |
| rp_mimcap_1p | rp::mimcap | cap_mim_m3_1 of 22.2 x 22.2 um, 1.0 pF | 505.4 | 55.4 |

The ports of each kind of cell are listed below. Ports named D or S lie on met2 buses over the
fingers, gates on the met1 gate bars and bodies on the met1 of the tap rings.

| generator | ports |
|---|---|
| rp::switch_array | D, G, S, B |
| rp::dnw_nfet | D, G, S, PW (the isolated p-well and the nfet's body), NW (the deep n-well and its n-well ring) |
| rp::pair | DA, DB, GA, GB (or G for a shared gate), S, B |
| rp::ccmirror | D0 (the diode's drain), D1 to DN (or DOUT for one joined output), G, S, B |
| rp::guard_ring | VSS, on met1 and met5 |
| rp::shield_route | NET at both ends on the end layers, VSS on met1 and met3 |
| rp::moscap | TOP (gate, on the met2 straps at both ends), BOT (drain, source and substrate, met1) |
| rp::polyres | R1, R2, B (the model's body terminal, on the p+ tap ring) |
| rp::mimcap | TOP (met4), BOT (the met3 plate) |

### 1.1 Transistors

Every transistor is drawn by `rp::mos`, a row of fingers with shared diffusion and a body tap
ring round the cell. Switch fingers are drawn from 0.78 um, the least width that holds both met2
buses, to 50 um.

Where the body ring alone would leave part of a diffusion more than 15 um from a tap contact
(LU.2, LU.3), the row is broken into several diffusions with a body tap rung between each two. A
rung is a tap column as high as the fingers, with its own contacts, li and met1, and its li runs
on under the gate bars to the ring at both ends. The poly and met1 of a bar pass over the rung,
while the bar's li and contacts stop short of it. The fewest rungs that reach are spread as evenly
as the fingers allow and placed symmetrically about the row's centre. A pair or mirror is broken
at S columns where whole units fit between two rungs, so every device keeps the diode's or its
partner's centroid. Gates longer than about 14 um need breaks at drain columns too, and a pair's
dummies then stand on diffusions of their own. A break repeats its column on both sides, so the
device whose drain column is repeated carries that column's junction capacitance twice. The
written netlist is the same with or without rungs.

A row may hold fingers of several devices that share S. Neighbouring fingers share a contact
column, so the two fingers about a drain column must belong to one device, and a row holds at
most two gate nets, one bar on each side. The matched pair interdigitates its devices as ABBA,
or with four or more fingers a device as ABBA of two-finger units, whose row ends on S and gives
both drains the same diffusion. In the ABBA row of two fingers a device, the end columns and the
dummies belong to A, so DA carries more junction capacitance than DB. The two-row pair (ABBA over
BAAB) balances them, and its DA, S and DB buses meet on met3 straps. The mirror places the diode's
units in the centre and splits each output's units evenly to both sides, so each output needs an
even number of units. Every met2 bus of a pair or mirror spans the whole row, and in a row of two gate nets both gate
bars span every finger, so A and B see the same wires. In the two-row pair GA reaches its second
bar through met1 straps round both rows, so GA carries more wiring than GB there. Dummies at both row ends are tied to the body ring, and the written netlist merges
each device's fingers into one instance with its total W and nf.

A pair or mirror carries one met2 bus over its fingers for S and one for each device, so its
least finger width depends on the number of buses. The least -w of each case is given below.

| generator | options | met2 buses | least -w |
|---|---|---|---|
| rp::pair | -style abba | DA, S, DB | 1.24 um |
| rp::pair | -style cc2 | DA, S, DB, each holding a via2 to its met3 strap | 1.39 um |
| rp::ccmirror | -outputs joined, any -ratio | S, D0, DOUT | 1.24 um |
| rp::ccmirror | -outputs separate, -ratio N | S, D0 and D1 to DN | 0.78 + 0.46 N um (1.24 um at N = 1, 1.7 um at N = 2, 8.14 um at N = 16) |

A mirror is drawn as one row of at most 200 fingers, two for each unit, and it holds
-units x (1 + -ratio) units with either value of -outputs. That product must therefore be at most 100
(for example -units 50 -ratio 1, or -units 20 -ratio 4). A narrower finger or a larger mirror is
refused before anything is drawn, with a message that names the options setting the limit.

The deep-n-well nfet sits in a p-well closed by a p+ tap ring (PW). An n-well ring with its own
n+ tap ring (NW) lies over the deep n-well's edge, reaching 1.03 um inside it and 0.4 um outside
(nwell.6, nwell.5).

### 1.2 Guard ring and shielded route

The guard ring is closed on tap, li1 and met1 with its contacts all round, and its via stack to
met5 runs all round except at the declared gaps. It is at least 1.6 um wide (m5.1), and its inner
box is at least 1.6 um on each side, because the met5 hole must keep met5's spacing (m5.2). The
other ring layers need less across their holes. A gap is
centred on its position, so its width must be a multiple of 10 nm. Gaps that would leave a piece
of metal under its layer's minimum width or area, or a piece that no via joins to the ring, are
refused.

The shielded route carries a sensitive net on met2 along a path of horizontal and vertical
segments. VSS side shields run on met2 at the met2 spacing on both sides (0.28 um once the net or
a shield is over 3 um wide, m2.3b), with a met1 plane below and a met3 plane above, each as wide
as the net and both shields. Rows of via1 and via2 along the shields tie them into one VSS net,
and a p+ tap under the centre line ties VSS to the substrate. At each end a via stack takes the
net to m1, m3 or m4 through an opening in the plane it crosses, and the shields and planes close
round it. An end on m2 is left open, with the net, shields and planes stopping flush at the end
point. The net is centred on the path, so its width must be a multiple of 10 nm. A shield is at
least 0.37 um wide, which holds a via2 row (via2.1a, via2.5). Parts of the path that are not
joined must keep their shields 0.4 um apart (m3.3d), and the path must leave at least one
straight run of 0.41 um clear of its bends and ends for the tap and the vias. A point where the
path runs straight on is merged into the segment it lies on, and messages still number the
segments of `-path` as given.

The segments next to the ends have least lengths where the path bends. The table below gives
them, with o = -width / 2 + gap + -shield, the distance from the path to the outer edge of a
shield (0.89 um at the defaults).

| end | least length of the end segment before a bend |
|---|---|
| open (m2) | o, because the shield and planes of the segment past the bend reach o beyond it |
| capped, with its square inside the bands | none |
| capped, with its square wider than the bands | the square's half-width + o + 0.4 um (m3.3d), as for any other part of the path |

A capped end's square holds the via pad, at least half the via stack and the end metals' least
area, and the shield and plane ring round it. It is wider than the bands on every met3 or met4
end at the defaults, which then needs 2.24 um before a bend, and on a met1 end whose net is
narrower than its via stack. A shorter end segment is refused with a message that gives the
least length.

Each segment is recorded as drawn, and `rp::routes CELL` reads the records back after drawing.
`rp::geom::shieldHoles` compares a cell's mask layers with those records and names every place
where a shield, the plane below or the plane above is missing. It fails a record without
segments, so that it cannot pass on nothing. In the same way `rp::geom::symmetry` checks a pair
or mirror against the fingers its generator recorded: every recorded finger must be drawn, every
device's centroid must lie on one point within 5 nm, and every gate drawn, dummies included, must
have a gate at its image turned about that point.

### 1.3 Passives

The MOS capacitor has its gate on TOP (met2 straps at both ends of the rows) and its drain,
source and body on BOT (the met1 of the p+ tap ladder round and between the rows). Every row has
a tap rung above and below it. A long row of fingers wider than 27.89 um is also broken by
vertical rungs as in section 1.1. The poly resistor is drawn as straight segments joined at alternate
ends on met1, between R1 and R2, inside a p+ tap ring that carries B, the model's body terminal.
Its width must be one of the kit's res_high_po widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and
each segment is at least 0.51 um long, because Magic extracts the body 0.16 um longer than it is
drawn and the body must be 0.35 um long. The MIM capacitor has TOP on met4 and BOT on its met3
plate, and takes the sizes the kit's generator allows (2 to 30 um a side). The values in the
table come from the kit's models at tt and 27 C, and `benches/moscap_c.sp` and
`benches/polyres_r.sp` compare them with a hand calculation. Note that the MOS capacitor's
value falls as VGS approaches threshold: the 50 gates hold 13.3 pF of oxide capacitance, of which
10.4 pF is seen at 0.6 V and 12.2 pF at the bias generator's VN of about 1 V (run H of the bias
generator study, `doc/studies/run.sh b7` at commit 78e89cb).

### 1.4 Bias generator

rp_biasgen makes VN, VP and VCM for the switch quad from the 10 uA reference. An nfet_01v8_lvt
VGS multiplier with a 4:11 res_high_po divider sets VN one lifted VGS above VCM, and an
nfet_03v3_nvt flipped voltage follower with local decoupling holds VCM. The follower settles the
charge of an LO restart within the 35 ns settle time, and an nfet switch holds VP at VSSA. The
design, the topologies it replaced and every figure with its run are in the bias generator study
(`doc/biasgen-study.md`). Its netlist is hand-written (`cells/rp_biasgen.spice`). Its ports are
listed below, with the place of each pin in um from the inner corner of its guard ring.

| port | meaning | pin |
|---|---|---|
| VDDA, VSSA | 1.2 V supply and ground | VDDA met3 on the top edge at x 30; VSSA the ring's met3, at x 10 to 12 on the bottom edge |
| IREF | 10 uA reference input | met3, bottom edge, x 56 |
| VN | nfet gate bias, filtered through 104 kohm into 12.2 pF (at tt, the decoupling at VN's level), time constant 1.37 us | met2, bottom edge, x 49 |
| VP | pfet gate bias, held at VSSA through 96 to 166 ohm | met3, bottom edge, x 92 |
| VCM | buffered common-mode level, 0.17 V at ss -40 C to 0.42 V at ff 85 C, output resistance 140 to 256 ohm, 4 pF to VSSA inside the cell | met3, bottom edge, x 51 |

The layout (`layout/rp_biasgen.tcl`) is placed from the primitives inside one guard ring of
129 x 56 um. The VN decoupling (rp_moscap, 50 gates of 8 x 4 um) sits at the left with the four
VCM MIM units over it, the resistors (rp_polyres, 50 segments of 0.35 x 20 um) and the
transistors sit in two rows at the right, the two CMR MIM units at the right edge and the
follower's bias mirror (rp_ccmirror) along the top. Nets run on met3 horizontally and met4
vertically. VN leaves the junction of the filter resistor and the decoupling on a shielded route
(rp_shield_route, 30 um on met2) and crosses the ring through a met2 gap that is only as wide as
the net and its spacing, so the ring's own met1, met2 and met3 shield it there. Every pin lies on
the bottom edge but VDDA, which is on the top edge. Each pin crosses the ring through a declared
gap on met3, VN through its met2 gap, and VSSA is the ring itself. Each part keeps its own taps,
which are joined to the ring on met1. The MIM bottom plates are joined to it on met3, at least
1.34 um from any capacitor (capm.11).

signoff's DRC, LVS (20 devices after merging, 10 nets, pins and sizes) and "c" extraction pass on
it. Its area is 7,912.6 um2 and the extracted wiring 862.8 fF (signoff run at commit 15b31fd).
The two MIM capacitors are drawn as four and two units of 22.2 um, because the kit's MIM is at
most 30 um on a side. The table below gives its rows after extraction at CI's five corners
(`signoff sim signoff/rajprim.toml biasop noise` at 15b31fd) and on the schematic at the
release's seven (`make presim` at 15b31fd).

| row | bench figure | worst after extraction | worst on the schematic | limit |
|---|---|---|---|---|
| bias_current | biasop.idd_ua | 17.58 uA at ff 85 C | 17.54 uA at ff 85 C | at most 40 uA |
| iref_headroom | biasop.iref_headroom_mv | 181.5 mV at ff 85 C | 180.9 mV at ff 85 C | at least 150 mV |
| vn_noise | noise.vn_uvrms | 36.7 uV at ss 85 C | 37.0 uV at ss 85 C | at most 60 uV |

At ss -40 C, where the overdrive and iref_headroom bind together (design review T3), the
extracted bias generator gives a probe switch overdrive (biasop.vov_sw_mv, nfet_01v8 W 20 um
L 0.15 um gated by VN against VCM) of -29.8 mV, 29.8 mV inside the 0 mV end of its window, beside
252.9 mV of IREF headroom, 102.9 mV above its limit. biasop_hand.test compares the bench's
headroom with V(VDDA) - V(IREF) read from the raw operating point (211.573 mV at tt on the
schematic, agreeing within 0.0001 mV).

At an LO restart on the quad with ideal drivers (the study's run I), the IF common mode moves at
most 0.69 mV (ff 85 C) between the first and last tenth of the 35 to 135 ns window, at 48, 50 and
52 % duty and all seven corners, against 1.5 to 31.4 mV at 50 % before the revision (run L).

### 1.5 LO drivers, enable shifter and switch quad

The switch quad, the two LO drivers and the enable shifter are the rest of the central block.
Their netlists are hand-written (`cells/rp_quad.spice`, `cells/rp_lodrv.spice`,
`cells/rp_enls.spice`), and each layout is placed from the primitives inside its own guard ring,
whose crossings its floorplan declares. The design and every figure with its run are in the LO
path study (`doc/lo-study.md`).

rp_quad holds one nfet_01v8 (W 20 um in 8 fingers, L 0.15 um, rp_dnw_nfet) and one
pfet_01v8_lvt (W 40 um in 16 fingers, L 0.35 um, rp_switch_array) per path. The nfets' isolated
p-wells and deep n-wells and the pfets' n-wells are all on VCM. Path P joins RFP to IFP through
the nfet gated by GNP and the pfet gated by GPP, and path N joins RFN to IFN the same way.

rp_lodrv drives the two gates of one LO phase. The LO enters through a transmission gate
(nfet_01v8_lvt W 24 um, pfet_01v8_lvt W 72 um) that conducts only while EN is high, and a small
nfet holds its output A low while EN is low. The pfet-gate branch is two inverters, and the
nfet-gate branch is a NOR of A and ENB followed by an inverter, so with EN low the driver of the
nfet gate rests high and the driver of the pfet gate rests low. Both branches have two stages of
lvt devices, because at 1.2 V and ss -40 C a longer chain loses the 2.4 GHz duty cycle stage by
stage. Each final stage drives its switch gate through a MIM capacitor (0.46 pF to the nfet gate,
1.47 pF to the pfet gate, at tt), and a res_high_po resistor restores the gate's average to VN or
VP.

rp_enls takes EN18 from a sky130_fd_sc_hd cell in the 1.8 V domain. Two inverters on VDDA make
EN and ENB, each through a res_high_po series resistor of about 4.8 kohm to the transmission
gates and the NOR. A long nfet (W 0.78 um, L 4 um, gate on VDDA) pulls EN18 low, so that EN
reads low when the 1.8 V domain is unpowered.

The ports of the three cells are listed below. The position of each pin is in um in the cell's
own coordinates. In rp_quad and rp_lodrv the origin is the inner corner of the guard ring, and in
rp_enls that corner lies at (0.09, 0.13) um. VSSA is the ring itself in every cell.

| cell | port | meaning | pin |
|---|---|---|---|
| rp_quad | RFP, RFN | RF side of path P and path N (joined to RF in the block) | met3, bottom edge, x 15.23 and 10.83 |
| rp_quad | IFP, IFN | IF outputs | met3, top edge, x 14.03 and 12.03 |
| rp_quad | GNP, GPN | gates driven by the LOP driver | met3, left edge, y 9 and 2.76 |
| rp_quad | GNN, GPP | gates driven by the LON driver | met3, right edge, y 9 and 2.76 |
| rp_quad | VCM | wells and isolated p-wells | met4, top edge, x 13.03 |
| rp_lodrv | LO | one LO phase from the LO distribution | met3, left edge, y 16.6 |
| rp_lodrv | EN, ENB | enable and its complement from rp_enls | met4, top edge, x 4.5 and 8.5 |
| rp_lodrv | GN, GP | the nfet gate and the pfet gate that this phase drives | met4, right edge, y 33 and 15 |
| rp_lodrv | VN, VP | gate bias from rp_biasgen | met2, top edge, x 49.875 and 52.4 |
| rp_lodrv | VDDA | 1.2 V supply | met4, top edge, x 18.2 |
| rp_enls | EN18 | enable from the 1.8 V domain | met3, top edge, x 1.425 |
| rp_enls | EN, ENB | enable in the 1.2 V domain, through the series resistors | met3, bottom edge, x 7.715 and 10.145 |
| rp_enls | VDDA | 1.2 V supply | met3, top edge, x 3.35 |

The three cells pass signoff's DRC, LVS and "c" extraction alone. Their figures are given in the
table below (`make test` on a clean clone at commit 306e571).

| cell | guard ring inner box | LVS | area | wiring |
|---|---|---|---|---|
| rp_quad | 26.06 x 13.14 um | 4 devices after merging, 10 nets | 489.6 um2 | 142.7 fF |
| rp_lodrv | 53.5 x 46.4 um | 17 devices after merging, 15 nets | 2,860.4 um2 | 343.7 fF |
| rp_enls | 11.39 x 10.62 um | 7 devices after merging, 7 nets | 208.8 um2 | 24.5 fF |

The table below gives the specification's rows of the LO path on the schematic, read by the LO
path study at all seven corners with the two drivers, the quad, rp_enls and rp_biasgen together
(runs A, C, E and G of the study, at commits 3e0f510, 1062b56 and e6fd7a4). The block's own
benches, which will judge these rows, are not built yet, so the rows stay open in
`signoff/pending`.

| row | worst on the schematic | limit |
|---|---|---|
| lo_duty | 52.57 % at the pfet gates, ss -40 C (nfet gates 49.33 to 51.62 %) | 47 to 53 % |
| vox_max | 1.779 V at GNN on the restart, ss -40 C | at most 1.95 V |
| pfet_vov_peak | 207.3 mV at ss -40 C (150.4 mV with both LO phases at 47 % duty) | at least 150 mV |
| cg_off | -85.1 dB at ff 85 C, the same with the 1.8 V supply at 0 V | at most -40 dB |

With the final stages of both drivers cut to a quarter of their fingers, the nfet gates conduct
for 44.7 to 46.5 % of the period, so lo_duty fails at every corner as the fault lo_final_quarter
requires (run B). The two drivers draw 1.45 to 2.15 mA from VDDA with the LO running.

With rp_lodrv and rp_quad taken from their extraction (run H of the study, the block's wiring
not included), the pfet gates' duty reaches 53.71 % at ss -40 C and the nfet gates' falls to
47.23 % at ss 85 C. lo_duty therefore fails after extraction, and the drivers must be reworked
before the block can be signed off. After an enable edge VN's dip (LO path study, section 6.3)
also takes the nfet gates' duty under 47 % at 85 C for microseconds, so a rework of the drivers'
balance alone does not meet the row. The other rows keep their margins in run H.

### 1.6 Sizes at the limits

The sizes below are drawn by `layout/sizes/`, one script each, and signed off by `make test`
like the cells above, so that signoff's DRC, LVS and extraction judge every generator where its
options end. Their netlists are generated into `cells/sizes/` and held equal to the built ones.
The tests never run Magic's DRC or compare an extraction with a netlist themselves, and the case
`sizes-listed` fails when a script lacks its `[[cell]]` entry in `signoff/rajprim.toml` or its
committed netlist. The table lists each family with what its sizes reach.

| family | cells | what the sizes reach |
|---|---|---|
| rp::switch_array | 22 | the least (0.78 um) and widest (50 um) finger of each of the five device types, nf 1, 2, 3, 4, 8, 23 and 64, gates on one side or both, the first finger past the bus spacing (6.15 um) and the first with wider buses (6.29 um), the longest rows the body ring reaches without rungs (nfet L 13.695 um, pfet 64 fingers, nvt 23 fingers) |
| rp::guard_ring | 7 | the narrowest ring (1.6 um), the least inner box (1.6 x 1.6 um), two least met2 gaps at least spacing, gaps at and on both sides of a corner on met3 and met5, one gap through met2 to met5 |
| rp::dnw_nfet | 4 | the least lvt finger gated from one side, 10 um and 50 um fingers, the longest row the ring reaches without rungs |
| rp::pair | 7 | the least width of each style (1.24 and 1.39 um), 50 um fingers, nfet_01v8, pfet_01v8 and nfet_03v3_nvt pairs, a shared gate, no dummies |
| rp::ccmirror | 4 | separate outputs, the least width, the greatest ratio (1:16), the longest row (200 fingers of the least width) |
| rp::moscap | 4 | one least gate, one 50 um finger, the widest fingers in a long row without rungs (27.89 um), two rows of three gates |
| wide rows | 12 | body tap rungs in every transistor generator: 42 nfet fingers of 33.57 x 4.635 um, 100 lvt pfet fingers on n+ rungs, a thick-oxide row gated from the top, 20 um gates with a rung between every two fingers, a deep-n-well row, an ABBA pair and two two-row pairs broken at S (the narrower, 22.82 um, needs rungs only because its rows are stacked), a pair of 20 um gates with its dummies apart, a mirror broken at S, a mirror of 20 um gates broken at its drains, a MOS capacitor of 40 um fingers |
| rp::polyres | 5 | the shortest and the longest segment, the greatest width, an odd and an even segment count |
| rp::mimcap | 4 | the least and the greatest plate, 2 x 30 um, 5 x 7 um |
| rp::shield_route | 15 | the narrowest net and shields, a net and shields just over 3 um, an open route, the tightest U-turn, the shortest route, a route passing closest to its capped end, a route doubling back twice, a point 1 um past another on a straight run, the shortest open first and last segments after a bend (0.89 um, and 6.17 um with a 0.72 um net and 5.53 um shields), an open end 4.22 um past a bend, the shortest met3 end segment before a bend (2.24 um), a met1 end 0.3 um before a bend |

### 1.7 Assembled cells and the layout check

An assembled cell places cells that the generators drew and wires them. Its script in
`layout/` starts with one `rp::floorplan` command, which declares each part that a guard ring
encloses, with the nets that cross the ring, and each shielded route. The rings and routes are
drawn from these declarations. The floorplan must be written in literal values, because the
layout check evaluates only the script's top-level `rp::floorplan` commands and none of its
drawing calls.

Inside `rp::assemble CELL {...}` the script places cells with `rp::place NAME CELL x y ?orient?`
(the child's origin goes to x y, turned by 0, h, v or 180), reads a child's port boxes with
`rp::pin` and `rp::pins`, draws a declared part's ring with `rp::ring` and a declared route with
`rp::routeAt`, and wires with `rp::wire LAYER WIDTH {x y ...}` and `rp::via FROM TO x y`. A via
stack is grown until each metal between its ends holds its layer's least area. `rp::write` saves
the .mag of the cell and of every cell it places, and the cell's GDS. The netlist stays the
hand-written one in `cells/`.

RC extraction cannot see a missing guard ring or shield, so `make check-layout` is the only guard
against one. It runs `tools/check_layout.tcl` in batch Magic on each cell in the list at the top
of that file (rp_biasgen, rp_quad, rp_lodrv and rp_enls), reading `build/mag/CELL.mag` flattened. The layout is judged against
the floorplan and against the records of each route, which is drawn again apart from the layout,
so a ring or route whose drawing call is deleted shows as missing. For every part, tap, li1 and
met1 must be closed round the inner box, and met2 to met5 must be covered along the centre line
of each side except within the declared gaps. For every route, each recorded segment must have a
side shield on both sides and a plane below and above. Every label of the route's net in the top
cell must then select, on the label's own layer, a net whose metal covers the centre line of every
recorded segment.

The check prints one line for each part, segment and label that it checked, then every fault, and
ends with a line `check-layout: passed` or `check-layout: failed`. The faults are listed below,
with positions in um in the cell's coordinates.

| message | cause |
|---|---|
| guard ring missing: PART | the ring's tap, li1 or met1 is open |
| guard ring gap: PART LAYER x y | a hole in the ring's met2 to met5 that is not declared, or that reaches past its declared gap (x y is the middle of the hole) |
| NET shield missing: LAYER x y | a side shield or a plane of the route is missing at that point |
| NET route not found | the top cell has no label NET, or the net selected at one of its labels does not cover every recorded segment |

A missing script, floorplan or layout file, a floorplan without a part, a garbled floorplan or
.mag file, and an empty list of cells stop the check with a message naming the file, and it fails.

## 2. Use

    make               # every cell's layout, GDS and netlist into build/mag, build/gds, build/spice
                       # and the sizes' into build/sizes
    make test          # tcltest suite, layout, layout check and signoff run; the last line is 'N passed, N failed'
    make check-layout  # guard rings and shielded routes of the assembled cells against their floorplans
    make presim        # the benches of PRESIM_BENCHES on the schematics at all seven corners
    make release       # presim, then signoff at the release's seven corners with nothing open

`make layout` draws only the cells whose script, package file or `tools/draw_batch.tcl` is newer
than their .mag, or that lack a view. They are drawn in one Magic, or shared among N Magic runs
with `make -jN`, and every cell starts with no cell loaded and the package sourced again. A cell
that fails is named with its message and left without views, the other cells are still drawn, and
the build fails.

A generator runs inside Magic with the kit's `sky130A.magicrc` (`magic -dnull -noconsole`):

    package require rajprim
    rp::switch_array my_switch -type nfet_01v8 -w 2.5 -l 0.15 -nf 8 -gate both
    rp::guard_ring my_ring -inner_w 20 -inner_h 20 -gaps {{bottom 10 1.0 m2}}
    rp::shield_route my_route -path {0 0 40 0 40 20} -width 0.5 -shield 0.5 -ends {m1 m4}
    rp::pair my_pair -type nfet_01v8_lvt -w 2 -nf 2 -l 0.5 -style abba
    rp::ccmirror my_mirror -type pfet_01v8 -w 2 -l 1 -units 2 -ratio 4 -outputs joined
    rp::write my_switch build

An option that is unknown, of the wrong type, off the 5 nm grid or beyond what the kit can make
is refused with a message naming the option and the limit, and nothing is drawn. `rp::write`
saves the .mag, the GDS and the netlist; a failure leaves none of them. After a deliberate change
to a primitive, `make netlists` copies the generated netlists into `cells/` and `cells/sizes/`,
where they are committed.

## 3. Sign-off

Sign-off is the machine's `signoff` command, which the project needs installed. It runs the kit's
DRC (KLayout deck and Magic's full rules), LVS in netgen, parasitic extraction, and the project's
benches on the extracted netlists at every corner of the specification. `make test` runs
`signoff run signoff/rajprim.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends SIGNOFF OPEN has failures that are all listed as open items.

The specification's planted faults are patches in `tests/faults/`, each starting with lines that
say it is a deliberate test bug. signoff applies each to a copy of the project, builds it with
`make layout` and requires the named item to fail there while it passes on the project itself.
The table below lists the three that are built.

| fault | the patch | must fail |
|---|---|---|
| vn_decap_open | the VN decoupling is cut from VN and its gate tied to VSSA, in the layout and the schematic | spec:vn_noise (626.6 uV at tt after extraction, `signoff sim` on a patched copy of 15b31fd) |
| guard_ring_deleted | the bias generator's guard ring is not drawn | make check-layout, "guard ring missing: bias" |
| vn_shield_deleted | 5 um of one side shield of the VN route are not drawn | make check-layout, "VN shield missing: m2 48.36 12.5" |

## 4. Open items

`signoff/pending` is the one list of what is not yet built or met, a row per item: its key and
the reason. Keys of the form `rajprim:CHECK:ITEM` are signoff's items; `views:`, `checks:`,
`mc:`, `stretch:`, `presim:spec:` and `tests:miss:` rows are the project's own. A reason that
starts with `tool:` marks an item that signoff itself cannot judge, and names the project's own
check that stands in. A failing test case listed as `tests:miss:NAME` is reported but does not
fail `make test`. Every other failure does, and so do a test file that stops with an error or runs
no case, two cases of one name, a file that is missing from the list in `tests/all.tcl` or from
`tests/`, and a `tests:miss:` row whose case passes or did not run; each of these counts as a
failure in the last line. Test files picked with `RP_TESTS` (for example `RP_TESTS=geometry.test
make tests`) run as a subset of the suite, which prints its own line, writes no counts and fails
both `make tests` and `make test`. A subset reports a `tests:miss:` row whose case it did not run
as not judged. No release is made while the list holds a row. CI prints the list at the end of
every run.

## 5. Layout of the repository

| folder | holds |
|---|---|
| rajprim/ | the Tcl package: rule values, drawing, `rp::mos`, the netlist writer and one file per primitive |
| layout/ | one script per signed-off cell: a primitive's parameters, or an assembled cell's floorplan and wiring; `layout/sizes/` holds the sizes at the limits |
| cells/ | SPICE of every cell; the primitives' files, and those of the sizes in `cells/sizes/`, are generated and committed |
| signoff/ | the signoff configuration, the locked specification and the open items |
| tests/ | tcltest files, run by `tests/all.tcl` inside Magic (a new file must be added to the list in `all.tcl`), and the planted faults' patches in `tests/faults/` |
| tools/ | scripts that `make` runs |
| benches/ | signoff's benches (biasop, noise) and small ngspice decks that check the passives' values and the noise set-up; run the small ones from that folder |
| doc/ | the design review table, the bias generator study, the LO path study and their decks (`doc/studies/`) |
