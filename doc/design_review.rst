.. --------------------------------------------------------------------------
.. design_review.rst: design review findings and what answers them
.. --------------------------------------------------------------------------

Design review of rajprim
========================

1. Scope
--------

The plan ("rajprim architecture") was reviewed twice against the requirements
("Requirements of rajprim") before design work. The first review gave findings
R1 to R14 ("rajprim design review"); the plan was changed for each of them. The
second review gave cases S1 to S4, which were found by reading; each was then
run as the shortest simulation that shows it. The decks and their figures are
in the studies ("Design-review studies: figures", sections 2 to 5), run with
``doc/studies/run.sh CASE``. A later reading of the LO path against the bias
generator's measured levels gave U1 to U6, answered on the bias generator's
schematic where they fall to it ("Bias generator study", sections 8 to 10).

Severity is *high* where a binding row or a check would fail, or would pass
on a faulty design; *medium* where a budget or a margin is lost; *low* where
only a figure is misread.

2. Findings
-----------

The table below gives each finding with its fix and the test or run that
covers it. A row whose part is not built yet names the pending item that
carries it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - Rings closed on every layer leave no way in for VN, the gate nets, RF and IF.
     - high
     - Tap, li1 and met1 closed with their cuts; via stack to met5 all round but at declared gaps (side, position, width, layers). A gap narrower than one wire at minimum space is refused, and so are gaps that leave a piece of metal under its layer's minimum width or area, or one that no via joins to the ring.
     - geometry-ring-closed, geometry-ring-cut, geometry-ring-gaps, geometry-ring-vias-in-gap, geometry-ring-drc, geometry-connected-m5-gap, options-gap-*; rp_guard_ring and rp_guard_ring_gap3 pass DRC and extraction in signoff. A net crosses a ring on the layer of its gap through rp::shield_route, whose end stacks reach m1, m3 or m4 through openings in its own planes (shield-drc-shapes, shield-connected-rp_shield_route). The deep-n-well nfet's p-well and n-well tap rings are closed on tap, li1 and met1 (dnw-rings-closed, dnw-ring-cut). rp_biasgen is drawn inside one ring whose gaps come from its floorplan (VN on met2, VCM, IREF and VP on met3 at the bottom, VDDA on met3 at the top) and passes drc, lvs and pex in ``make test``. ``make check-layout`` holds the ring to the floorplan (check-layout-pass, check-layout-ring-missing, check-layout-ring-li-cut, check-layout-gap-undeclared, check-layout-gap-wide-first and -second), and the fault guard_ring_deleted is caught with "guard ring missing: bias". rp_quad, rp_lodrv and rp_enls are each drawn inside a ring of their own, whose crossings their floorplans declare, and ``make check-layout`` holds all four rings to their floorplans. The block's rings are open (checks:layout_rules:rp_rxmix).
   * - R2
     - A quarter-size final LO stage cannot fail a mid-level duty.
     - high
     - nfet-gate duty read where the switch turns on.
     - The quad's nfet gates are read by conduction duty in the LO path study (section 3.2): 49.33 to 51.62 % at the seven corners on the schematic, the pfet gates 48.07 to 52.57 % at their mid-level (``doc/studies/run.sh l1`` at 3e0f510). With each driver's final stages cut to a quarter of their fingers the nfet gates conduct for 44.67 to 46.45 %, under 47 % at every corner (section 4, ``doc/studies/run.sh l2`` at 1062b56, the quartered netlist made at run time). The block's own bench and the fault patch are open (rajprim:spec:lo_duty, rajprim:faults:lo_final_quarter).
   * - R3
     - The op bench misses fingers of the rc netlist.
     - high
     - Match GNP, GNP__* and the like; fail unless the finger count equals the recorded count.
     - open: the op bench is not built (rajprim:spec:overdrive). The recorded count comes from rp::mos, whose nf is checked against the drawn gates by netlist-switch-nfet.
   * - R4
     - CI time of the long transients.
     - medium
     - 125 ns tran, a 45 ns offset bench, only measured nets saved.
     - open: see S4, which shows the plan's budget still too long.
   * - R5
     - The lo_final_quarter copy runs serially.
     - medium
     - The short tran of R4; patience 2.
     - open: rajprim:faults:lo_final_quarter.
   * - R6
     - mc500 cannot run on extracted transients.
     - medium
     - mc500 on the schematic with the short benches.
     - open: mc:mc500:rp_rxmix.
   * - R7
     - A 0.2 V sine LO cannot be squared at 1.2 V.
     - high
     - The fixture's LO is a CMOS square; the series LO switch passes full swing.
     - rp_lodrv passes the LO through a transmission gate (nfet_01v8_lvt W 24 um and pfet_01v8_lvt W 72 um) into a two-stage gated driver, and the gates swing 1.11 to 1.17 V at the seven corners on the schematic (LO path study, section 3.1, ``doc/studies/run.sh l1`` at 3e0f510). rp_lodrv passes drc, lvs and pex in ``make test``.
   * - R8
     - EN low does not turn the channel off.
     - high
     - EN stops the chain at rail rest states; row cg_off.
     - rp_lodrv's nfet-gate branch is a NOR with ENB, so its driver rests high, and its pfet-gate branch rests low, with A held at VSSA (LO path study, section 2). With EN low and the LO running the conversion gain is -131.5 to -85.1 dB at the seven corners, and the same within 0.01 dB with the 1.8 V supply at 0 V, where EN reads within 28 uV of VSSA (sections 8 and 9, ``doc/studies/run.sh l6`` and ``l7`` at e6fd7a4). The block's off bench is open on rajprim:spec:cg_off.
   * - R9
     - Gates read unsettled; start-up overstress unseen.
     - high
     - Settling check in measure.tcl; vox_max over the whole run.
     - On the schematic the restart's window meets the 1 mV rule at all seven corners, the IF common mode moving at most 0.483 mV (ff 85 C) and the gate averages at most 0.154 mV; vox over the restart is at most 1.779 V (GNN, ss -40 C) and over the first 15 ns after the enable edge at most 1.319 V (LO path study, sections 5 and 6, ``doc/studies/run.sh l1`` and ``l3`` at 3e0f510). measure.tcl and the block's tran bench are open on rajprim:spec:vox_max.
   * - R10
     - The VN shield check can pass vacuously.
     - high
     - Expectations from the floorplan and route records.
     - rp::geom::shieldHoles fails a route record without segments (shield-check-empty) and names each cut shield or plane at its place (shield-check-side, shield-check-corner, shield-check-below, shield-check-above). ``make check-layout`` takes the parts and the VN route from rp_biasgen's floorplan, draws the route again apart from the layout for its record, and fails "VN route not found" on a deleted label, a label on the VSS plane above or on no paint, and a net that holds fewer segments than recorded (check-layout-label-deleted, check-layout-label-layer, check-layout-label-no-paint, check-layout-route-cut), an empty part list (check-layout-no-part, check-layout-empty-list), and "VN shield missing" on a cut shield (check-layout-shield-cut). The fault vn_shield_deleted is caught on rp_biasgen with "VN shield missing: m2 48.36 12.5". The block's VN route is open (checks:layout_rules:rp_rxmix).
   * - R11
     - The bias current as planned is 47 to 50 uA.
     - high
     - The reference is the VN diode current; small VP and VCM branches. VCM is held by a flipped voltage follower, so no mirrored sink is needed.
     - met on the schematic: 13.69 to 17.54 uA over seven corners, worst at ff 85 C, with the follower at 3.4 to 6.7 uA for the LO restart (U3) (``make presim`` at 1d9f02b; "Bias generator study", section 5). Met after extraction of rp_biasgen's layout: 13.65 to 17.58 uA at CI's five corners, worst at ff 85 C (``signoff sim`` at 15b31fd).
   * - R12
     - VN noise left out the chain that VN rides on.
     - high
     - VN filtered to VSSA through res_high_po into the decoupling.
     - met on the schematic with the whole chain and the fixture's mirror: 30.4 to 37.0 uV over seven corners, worst at ss 85 C; the follower's share is 5.6 to 6.9 uV (``make presim`` and ``doc/studies/run.sh b2`` at 1d9f02b; "Bias generator study", section 6). A follower with a mirrored sink gave 128 to 257 uV and was dropped. The bench's integration is checked against kT/C (noise-hand-ktc). Met after extraction of rp_biasgen's layout: 30.2 to 36.7 uV at CI's five corners, worst at ss 85 C (``signoff sim signoff/rajprim.toml biasop noise`` at 15b31fd). The fault vn_decap_open (decoupling cut from VN in layout and schematic) reads 626.6 uV at tt and fails the row.
   * - R13
     - Area only fits with MOS decoupling.
     - medium
     - MOS or in-ring MIM decoupling.
     - rp_biasgen holds the 12.2 pF MOS decoupling on VN and the six MIM units of VCM and CMR inside its own ring, the four VCM units over the MOS capacitor, none over the ring's stack: 7,912.6 um2 in all (signoff at 15b31fd). The block's area is open: stretch:area:rp_rxmix.
   * - R14
     - Per-finger mismatch differs between schematic and extraction.
     - medium
     - Answered by R3: one overdrive per switch from the mean vth of its fingers. The generators write each device as one instance with its total W and nf, while extraction gives one instance per finger.
     - The device screen solves both forms of every size (schematic and per finger) at the seven corners (screen-* cases). rp::pair and rp::ccmirror keep every device's fingers on one centroid with dummies at the row ends (matched-pair-symmetric, matched-mirror-symmetric, matched-pair-dummy-missing). The per-switch reading stays open with R3.
   * - Model trap
     - nfet_01v8_lvt at L 0.15 um, w=4 with nf 2 or 4, reported to stop ngspice at ff 85 C. Not reproduced with ngspice 45: that size solves at all seven corners with and without the model's parameter checks.
     - high
     - Every device size a signed-off cell uses is screened at all seven corners, with the parameter checks on, so that a negative Pclm stops the run. Resistors and MIM capacitors are screened too, a resistor by its DC current and a capacitor by its AC current at 1 MHz. Each reading must lie within a factor of 3 of its own estimate, with the sign the deck gives it: a square law with mobility degradation and velocity saturation at the threshold ngspice prints for the transistor, its overdrive carried smoothly into weak inversion (slope factor 1.3) so that a long gate a few tens of mV over threshold is judged fairly (screen-estimate-weak), and the model formulas for the passives. A kit device that the screen cannot judge, and a netlist without devices that no ring or route generator wrote, is an error.
     - The device screen (cases screen-MODEL-wW-lL-nfN, screen-res_high_po_*, screen-cap_mim_*) on every size in cells/ and cells/sizes/, transistors in the schematic and the per-finger form; screen-self-pclm shows the check stopping pfet_01v8 W 0.54 L 7.9 at ff 85 C, screen-self-bad a size under the kit's bins; screen-hand-res and screen-hand-cap hold the passives' currents to a hand calculation from the model files.
   * - S1
     - The pfet half of the quad never conducts. pfet_01v8 W 40 L 0.15 with its gate at -0.5 V and its well on VDDA carries 1.4 % of the nfet's conductance at tt 27 C and 0.03 % at ss -40 C (studies, section 2). The rows would still pass on an nfet-only mixer.
     - high
     - Rule for rp_quad: pfet switches are pfet_01v8_lvt, L 0.35 um or more, with the n-well on VCM; that gives 28 % (tt) and 19.5 % (ss -40 C). A row for pfet on-conductance at the LO peak is needed at all corners; the specification is locked, so it goes to the lead. rp_switch_array_plvt40 (pfet_01v8_lvt W 40 L 0.35) is drawn and signed off for it.
     - rp_quad's pfets are pfet_01v8_lvt W 40 L 0.35 um with their n-wells on VCM; rp_quad passes drc, lvs (with sizes) and pex in ``make test``. On the schematic pfet_vov_peak is 207.3 mV at ss -40 C, its worst corner, at 50 % LO duty (LO path study, section 7.1, ``doc/studies/run.sh l1`` at 3e0f510). The block's row is open on rajprim:spec:pfet_vov_peak.
   * - S2
     - Restarting the LO with EN high overstresses a gate. With ideal drivers and Cc = 19 Cg, a pfet gate resting at VP falls to -1.01 V (|VGB| 2.21 V with the well on VDDA) and an nfet gate resting at VN rises to 2.13 V at ss -40 C (|VGB| 2.13 V with the body on 0 V), against vox_max 1.95 V (studies, section 3).
     - high
     - Rule for rp_quad and the tran bench: switch wells and the nfets' isolated p-well on VCM, which gives 1.32 V and 1.83 V; vox_max gets a run with EN high, the LO stopped at each level until the gates settle, then restarted.
     - rp_quad's isolated p-wells, deep n-wells and pfet n-wells are all on VCM (drawn, and matched in lvs). The restart from the LO standing with EN high gives at most 1.779 V at GNN, ss -40 C, on the schematic, the gate whose driver rested low (LO path study, section 5.1, ``doc/studies/run.sh l1`` at 3e0f510). The block's bench is open on rajprim:spec:vox_max.
   * - S3
     - The ideal IREF source hides lost headroom. At ss -40 C with VCM 0.45 V the IREF pin is 22 mV under VDDA, and a real 1:1 pfet_01v8 L 1 um mirror delivers 5.0 uA (W 8) or 6.3 uA (W 32) instead of 10 uA. The diode's VGS at 10 uA is 0.59 to 0.73 V, not the 0.45 V the plan assumes for VN (studies, section 4).
     - high
     - Rule for rp_biasgen and its benches: IREF from a pfet mirror on VDDA in every bench, only its output branch counted in bias_current; V(VDDA) - V(IREF) at least 0.15 V at all corners; the diode's body on its source (deep n-well) gains 70 mV.
     - met on the schematic: every bench feeds IREF from the fixture's mirror; V(VDDA) - V(IREF) is 180.9 to 251.9 mV over seven corners, worst at ff 85 C (``make presim`` at 1d9f02b). Met after extraction: 181.5 to 252.9 mV at CI's five corners, worst at ff 85 C (``signoff sim`` at 15b31fd). biasop-hand-headroom compares the bench's figure with V(VDDA) - V(IREF) read from the raw operating point (211.573 mV at tt), and biasop-hand-positive holds its sign.
   * - T2
     - A settle check at R(Cc+Cg) = 5 ns fails a correct design: a gate average that starts 0.56 V off is still 1.6 mV off in the window's first tenth.
     - high
     - Rb(Cc+Cg) at most 3.5 ns at ss with resistance and capacitance high.
     - On rp_lodrv's schematic Rb(Cc+Cg) is 1.5 to 2.6 ns at the nfet gates and 1.6 to 2.8 ns at the pfet gates, longest at ss 85 C, with Rb, Cc and Cg read at each corner (LO path study, section 6.1, ``doc/studies/run.sh l1`` at 3e0f510).
   * - T3
     - overdrive and iref_headroom bind at ss -40 C: centring the overdrive lifts the diode's VGS, and with VCM at 0.3 V the IREF pin keeps about 155 mV, so each mV of one row costs one of the other.
     - high
     - VCM about 0.25 V at ss -40 C and VP at VSSA; the VCM reference falls with the pfet diode's VSG, so VCM is lowest where the multiplier needs most headroom.
     - After extraction of rp_biasgen at ss -40 C (``signoff sim`` at 15b31fd): VCM 0.166 V, the bench's probe switch overdrive (biasop.vov_sw_mv) -29.8 mV, inside the -100 to 0 mV window by 29.8 mV, beside 252.9 mV of IREF headroom, 102.9 mV over its limit. The overdrive row of the block itself is open with its bench (rajprim:spec:overdrive).
   * - T4
     - vox_max cannot see a bootstrapped LO series switch: an nfet that passes 1.2 V needs about 2.3 V on its gate at ss -40 C.
     - high
     - The LO series switch is a transmission gate.
     - rp_lodrv's series switch is a transmission gate on EN and ENB through rp_enls's series resistors. Its devices see at most 1.334 V over the restart and 1.309 V over the enable edge at the seven corners on the schematic, EN and ENB rippling by up to 0.14 V at the LO rate (LO path study, sections 3.5 and 5, ``doc/studies/run.sh l1`` and ``l3`` at 3e0f510).
   * - S4
     - CI time. The extracted quad (two nfet and two pfet arrays, 579 equations) takes 115 s of CPU for 125 ns at 2 ps on one thread; CPU time grows as N^1.43 with netlist size. A block about 4 times the quad gives 8,300 s (linear) to 15,000 s (measured growth) for a whole run on 2 cores; KLU (6,400 s) still misses 3,600 s (studies, section 5).
     - medium
     - No fix within the project: the corners and samples are the specification's. The lead decides between the reviewer's split (extracted tran at tt and two extremes in CI, the rest before release) and shorter benches; KLU is to be set once benches exist.
     - still open: listed on rajprim:spec:cg.
   * - Load step
     - The VCM load-step study read the settled value at 1.19 us, before the loop had settled. At 50 pF and ss -40 C it gave a step of 0.394 mV and an overshoot of 0.86 mV, where the settled run gives 0.190 mV and 0.66 mV.
     - low
     - Each load runs for 6 us, and tools/settle.tcl reads the step at the end of the run and the settling time where VCM stays within a tenth of the step. A reading whose VCM is not settled for the last 2 us of the run fails. The settled step is compared with a hand value of the flipped follower's output resistance from the operating point's conductances.
     - ``doc/studies/run.sh b4`` and ``doc/studies/run.sh b1`` at 1d9f02b ("Bias generator study", section 7): settled steps of 0.140 to 0.256 mV over seven corners, overshoot at most 0.31 mV, settled within 0.13 us, with 0.05 to 50 pF and with the restart's load. biasgen-hand-rout holds every load's settled step at ss -40 C within 20 % of the hand value (ratio 1.035). The reader is tested on synthetic waveforms (settle-ringing, settle-band-past, settle-band-inside, settle-window-past, settle-window-inside, settle-never, settle-ramp, settle-missing, settle-empty, settle-garbled and the other settle-* cases).
   * - Latch-up reach
     - Rows of wide fingers were refused for LU.2 or LU.3 wherever the middle of the diffusion lay more than 15 um from the body ring, for example 42 nfet fingers of 33.57 x 4.635 um (17.52 um), although every generator documents fingers up to 50 um.
     - medium
     - rp::mos breaks such a row into diffusions with a body tap rung between each two, tied to the ring by li under the gate bars. rp::rungPlan places the fewest rungs that reach, evenly and symmetrically, at S columns in a pair or mirror where whole units fit. Every generator of transistors uses it, rp::moscap included.
     - rungs.test (rungs-issue-example failed before the fix; rungs-ring-alone and rungs-first on either side of the ring's own reach; rungs-tied, rungs-pair-symmetric, rungs-mirror-drains, rungs-reach-limit). Signed off by ``make test`` in drc, lvs and pex: the twelve rp_*_rungs* sizes, one or more of each transistor generator. rungs-pair-cc2-rows holds a two-row pair whose rows reach the ring only through each other, found refused by a sweep of 60 random sizes.
   * - U1
     - pfet_vov_peak has almost no room at ss -40 C. With a resistive restore the pfet gate averages VP, so the row reads about 0.6 k - 0.372 V, and at k = 0.8 it is 108 mV, under 150 mV.
     - high
     - k = Cc / (Cc + Cg + Cpar) of 0.87 or more at the pfet gates, 0.90 at lo_duty's 47 %; VP as low as the rail allows, so it is held at VSSA.
     - On rp_lodrv's schematic k at the pfet gates is 0.926 to 0.963 (1.47 pF MIM at tt), and pfet_vov_peak is 207.3 mV at ss -40 C at 50 % LO duty and 150.4 mV at a shared 47 % duty, 0.4 mV over its limit (LO path study, sections 3.3 and 7, ``doc/studies/run.sh l1`` at 3e0f510 and ``l5`` at 1062b56). The block's row is open on rajprim:spec:pfet_vov_peak.
   * - U2
     - The enable edge threw VP half a volt: VP, the undecoupled drain of a 0.12 uA diode, jumped 567 to 577 mV and took 2.55 to 2.89 us to settle within 1 mV; VN dips 44 mV and takes 4.9 to 6.2 us (the study's run L).
     - high
     - VP held at VSSA by an nfet switch in triode. The study gives the time from the edge until VN, VP, VCM and every gate average are within 1 mV.
     - ``doc/studies/run.sh b9`` at 1d9f02b ("Bias generator study", section 9) for rp_biasgen alone. With rp_lodrv on the schematic (LO path study, section 6.3, ``doc/studies/run.sh l3`` at 3e0f510 and ``l4`` at 80fc5b6 and df0e59a): the pfet gates' averages settle within 1 mV 15 to 31 ns after the enable edge, VP 11 to 21 ns and VCM 14 to 32 ns; VN dips 37.7 to 47.1 mV and the nfet gates' averages need up to 7.14 us (GNP, ss -40 C), set by VN's noise filter. Both nfet-gate drivers rest high, as the plan's rest states require, so their enable charge adds at VN.
   * - U3
     - VCM could not absorb the restart's charge: with the first follower the IF common mode moved 1.5 to 31.4 mV across the 35 to 135 ns window at 50 % duty over the seven corners, against the settle check's 1 mV (the study's run L).
     - high
     - Faster flipped follower without a Miller capacitor (3.4 to 6.7 uA), 4 pF MIM on VCM and 2 pF on the follower's gate reference CMR. Output resistance 140 to 256 ohm at DC, with the 4 pF lowering it at the restart's frequencies; an ideal VCM behind 200 ohm just meets the 1 mV, behind 400 ohm it fails.
     - ``doc/studies/run.sh b8`` at 51ff04c ("Bias generator study", section 8): the IF common mode moves at most 0.69 mV (ff 85 C) at 48, 50 and 52 % duty and all seven corners; ``doc/studies/run.sh b10`` gives the impedance allowed. biasgen-restart-drift repeats the 1 mV rule at ff 85 C and holds the ngspice reading to a second reading by tools/settle.tcl (settle-drift-* cases). The block's own bench is open on rajprim:spec:cg.
   * - U4
     - The restart is not charge-neutral at VP: a shared duty error and the pfets' nonlinear gate capacitance moved the pfet gate averages by up to 9.6 mV across the window with VP on its diode (the study's run L).
     - high
     - VP a low-impedance node at the VSSA level, 0.5 kohm or less at DC and through the restart.
     - ``doc/studies/run.sh b8`` at 51ff04c: VP is 96 to 166 ohm at 1 kHz and 93 to 174 ohm through the restart, and the pfet gate averages move at most 0.047 mV at 48, 50 and 52 % duty ("Bias generator study", sections 8 and 10).
   * - U5
     - The RF node's own shift outlasts a 25 ns settle: with an ideal VCM the IF common mode still moves about 1.3 mV at ff 85 C (the review's own lo_restart.sp).
     - medium
     - Every window starts after 35 ns.
     - The restart study reads its window from 35 ns: 0.34 mV remain with an ideal VCM at ff 85 C (``doc/studies/run.sh b10`` at 1d9f02b). The block's benches are open on rajprim:spec:cg, rajprim:spec:lo_duty and rajprim:spec:if_offset_mc.
   * - U6
     - With EN low the pfets rest 10 (tt), 210 (tt 85 C), 60 (ss 85 C) and 358 mV (ff 85 C) past threshold, so a disabled channel joins RF to both IF pins; cg_off cannot see it.
     - medium
     - None in the bias generator: VP at VSSA is the lowest level the rail allows. Isolation rests on the LO series switch and the next release's channel-select switch.
     - Rest overdrives from ``make presim`` at 1d9f02b (figure biasop.vov_psw_mv; "Bias generator study", section 10). With EN low the pfets rest 9.9 to 358.0 mV past threshold at 27 C and 85 C; the RF tone reaches each IF pin at -10.2 to -6.7 dB but both alike, so V(IFP) - V(IFN) carries it at -179 to -145 dB and the 10 MHz conversion gain is -85.1 dB or less (LO path study, section 9, ``doc/studies/run.sh l7`` at e6fd7a4). Isolation of a disabled channel rests on the LO series switch.
   * - Small guard ring
     - A guard ring round an inner box under 1.6 um on a side (for example ``-inner_w 1.595``, or 1 and 1.33 um, the documented least being 1 um) left a met5 hole narrower than met5's spacing, and signoff's DRC gave m5.2 and met5.2.
     - medium
     - The least inner side is the greatest spacing of the ring's layers, met5's 1.6 um (m5.2), taken from the rule table. A smaller box is refused with a message naming -inner_w or -inner_h and the rule.
     - options-ring-inner-w-below, options-ring-inner-h-below, options-ring-inner-small, options-ring-inner-rule, options-ring-inner-at-least. rp_guard_ring_least_inner (1.6 x 1.6 um) passes drc and pex in ``make test``, with geometry-connected-rp_guard_ring_least_inner in place of lvs.
   * - Straight-on point
     - A route with a point where it runs straight on, such as ``-path {0 0 10 0 11 0 30 0}``, was refused, because the path check compared segments two apart by their boxes and the point made its neighbours look unjoined.
     - low
     - Straight-on points are merged before the path is planned. Messages still number the segments of -path as given.
     - shield-straight-on, shield-straight-on-runs, shield-straight-on-names. rp_shield_route_straight_on passes drc and pex, with shield-connected-rp_shield_route_straight_on in place of lvs.
   * - Route open end
     - An open end less than o (the net's half width, gap and shield, 0.89 um at the defaults) past a bend was DRC clean, but the shield of the segment before the bend reached across the net's end and shorted NET to VSS, as in ``-path {0 0 20 0 20 -0.5} -ends {m1 m2}``. At 0.885 um it also left a 5 nm met2 sliver.
     - high
     - An open end segment after a bend must be at least o long, and a shorter one is refused with a message giving o for the -width and -shield given.
     - shield-open-issue-calls (the three shorting calls), shield-open-last-short, shield-open-merged, shield-open-at-least. rp_shield_route_open_last, rp_shield_route_open_first, rp_shield_route_open_wide (6.17 um) and rp_shield_route_open_twin pass drc and pex, each with its shield-connected case in place of lvs.
   * - Capped end at a bend
     - A capped end whose square is wider than the bands, a short way before a bend, left a spacing notch or a sliver against the next segment's shield. Two of 40 random routes failed DRC this way (a met1 end 0.635 um before a bend gave m2.1, a met4 end 2.405 um after one gave m1.2, m2.2 and m3.2).
     - medium
     - Where the end's square reaches past o, or its gap past the net's, the segment after the bend keeps the same distance from the end point as any other part of the path (the square's half-width, o and 0.4 um, m3.3d).
     - shield-capped-bend, shield-capped-bend-at-least. rp_shield_route_capped_bend (2.24 um) and rp_shield_route_capped_stub pass drc and pex. After the fix, two sweeps of 40 random routes each (seeds 20261220 and 7) and one of 30 guard rings with inner sides from 1.6 um (seed 41) passed drc and pex in signoff; the sweep scripts were drawn up for this change and are not committed.
   * - Enable-edge duty
     - Drivers and quad extracted: VN's enable-edge dip takes the nfet gates' duty under 47 % at 85 C for microseconds.
     - high
     - None yet; reworking the drivers alone does not meet it.
     - Open on rajprim:spec:lo_duty; no committed run.
