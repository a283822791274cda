<!-- -------------------------------------------------------------------------
     lo-study.md: LO path from the LO pins to the switch gates, schematic
     ------------------------------------------------------------------------- -->

# LO path study

The LO path carries each LO phase from its 50 ohm pin to the gates of the
switch quad. Each phase has one rp_lodrv. Its transmission gate passes the LO
while EN is high, and two gated drivers follow it, one for an nfet gate and
one for a pfet gate. Each driver reaches its switch gate through a MIM
coupling capacitor Cc, and a res_high_po resistor Rb restores the gate's
average to VN or VP. rp_enls brings EN from the 1.8 V domain, and rp_biasgen
makes VN, VP and VCM ("Bias generator study"). Every figure here is from the
schematic with the cells of commit 5f8562c, which this study does not change.
The layout follows in its own issues.

## 1. Runs

Every figure comes from one of the runs below, made from the repository root
with ngspice 45, the combined sky130 models and `ngbehavior=hsa`, one thread
per run. The decks are in doc/studies/. run.sh takes each corner's model
section with its resistor and capacitor corner (high at ss, low at ff), and
fails a run whose transient reaches its bound of time points or stops short of
its stop time. The cells at every commit below are those of 5f8562c.

| run | command | commit |
|---|---|---|
| A | `doc/studies/run.sh l1` (restart, steady state, oxide, settling, gain with EN high) | 3e0f510 |
| B | `doc/studies/run.sh l2` (restart with the drivers' final stages quartered) | 1062b56 |
| C | `doc/studies/run.sh l3` (enable edge, first 400 ns) | 3e0f510 |
| D | `doc/studies/run.sh l4` (enable edge, 8 us) | 80fc5b6, and df0e59a for ss -40 C |
| E | `doc/studies/run.sh l5` (restart at a shared 47 % LO duty) | 1062b56 |
| F | `doc/studies/run.sh l6` (rp_enls levels and delays) | e6fd7a4 |
| G | `doc/studies/run.sh l7` (EN low with the LO running, 1.8 V supply on and at 0 V) | e6fd7a4 |
| F2 | `doc/studies/run.sh l6` with rp_enls's pull-down at W 0.78 um | 95bd548 |
| H | `doc/studies/run.sh e1` (restart with rp_lodrv and rp_quad extracted) | 45dbc28 with the deck added |

Every run covers the seven corners (tt 27 C, tt -40 C, tt 85 C, ss -40 C, ss
85 C, ff -40 C, ff 85 C). So that three ran at once, run D was made as three
commands with the corners shared out (tt, ss 85 C and ff -40 C; tt -40 C and
ss -40 C; tt 85 C and ff 85 C), and run C's two ff corners by a second
command, each with its own RP_STUDY_OUT. Run D's ss -40 C corner failed at
80fc5b6, where the deck also read the pfet gates' settling (section 6.3), and
was made again at df0e59a, which reads the nfet gates and VN only.

Every deck builds the same bench, listed below.

| part | value |
|---|---|
| VDDA | 1.2 V, the two drivers on a source of their own so that their current is read apart |
| IREF | the fixture's pfet_01v8 mirror (W 32 um, L 1 um, 1:1) with an ideal 10 uA on its diode side |
| LOP, LON | 0 to 1.2 V squares through 50 ohm, each high for 50 % of the period at mid-level, 20 ps 10-90 % edges (25 ps ramps), 2.4 GHz |
| EN | sky130_fd_sc_hd__buf_2 from the PDK on 1.8 V into rp_enls |
| RF | 10 mV at 2.41 GHz through 50 ohm and 10 pF, into both RF pins of the quad |
| IF loads | 1 kohm to VCM and 50 fF to ground on each of IFP and IFN |
| drivers | xda takes LOP and drives GNP and GPN, xdb takes LON and drives GNN and GPP |

The restart runs (A, B, E) start from an operating point with EN high and the
LO standing with LOP high and LON low, so the gates have settled at VN and VP.
The LO starts at t = 0, and the window is 35 to 135 ns, 240 whole LO periods.
The enable runs (C, D) start from the operating point with EN low. The LO
starts at t = 0 and the 1.8 V input of EN rises at 1 ns, and every time given
after the enable edge is counted from there. A gate's average is the mean over
one LO period.

All decks but l4 set reltol to 1e-5 with a time step of at most about 2 ps,
because settling figures are read to 1 mV ("Bias generator study", section
8.4). l4 runs for 8 us at 1e-4, because 8 us at 1e-5 takes over an hour a
corner. Section 6.3 bounds its error against run C.

## 2. Circuit

The cells are listed in the following table. Devices are given as W and L in
um, with the number of fingers.

| cell | ports | devices |
|---|---|---|
| rp_lodrv | LO, EN, ENB, GN, GP, VN, VP, VDDA, VSSA | transmission gate XTN nfet_01v8_lvt 24/0.15 (8) and XTP pfet_01v8_lvt 72/0.35 (24) from LO to node A; XPD nfet_01v8 1/0.15 holds A low while disabled; pfet-gate branch of two inverters, XNP1/XPP1 8/0.15 (4) and 24/0.35 (8), final XNPF/XPPF 12/0.15 (8) and 36/0.35 (12) driving OP; nfet-gate branch of a NOR of A and ENB, XNN1, XNN2 4.2/0.15 (2) and XPN1, XPN2 24/0.35 (8), then final XNNF/XPNF 6/0.15 (4) and 12/0.35 (8) driving ON; XCN cap_mim_m3_1 15 x 15 um from ON to GN, XCP 27 x 27 um from OP to GP; XRN res_high_po_0p69 L 8 from GN to VN, XRP res_high_po_1p41 L 5 from GP to VP |
| rp_enls | EN18, EN, ENB, VDDA, VSSA | XPD nfet_01v8 0.42/4 pull-down on EN18, gate on VDDA (0.78/4 as drawn, section 8); two inverters on VDDA, XNA/XPA and XNB/XPB nfet_01v8 1/0.15 and pfet_01v8 2/0.15; XRE and XRB res_high_po_0p35 L 4 in series to EN and ENB |
| rp_quad | RFP, RFN, IFP, IFN, GNP, GNN, GPP, GPN, VCM, VSSA | XNP, XNN nfet_01v8 20/0.15 (8) in isolated p-wells on VCM; XPP, XPN pfet_01v8_lvt 40/0.35 (16) with n-wells on VCM |

Both outputs of a driver follow its A, so that while LOP is high GNP and GPN
are high and GNN and GPP low. IFP is then joined to RF by XNP and XPP, and IFN
is open. While EN is low, A is held low, so OP rests at VSSA and ON at VDDA,
and the nfet gates rest at VN and the pfet gates at VP.

At tt the resistors and capacitors read as follows (run A). Section 6 gives
them at every corner.

| part | value at tt |
|---|---|
| Rb, nfet gates | 4.29 kohm |
| Rb, pfet gates | 1.43 kohm |
| Cc, nfet gates | 0.459 pF |
| Cc, pfet gates | 1.474 pF |

## 3. Gates in steady state

### 3.1 Swing and edges

Each figure in this section is read over the restart's window in run A. The
gate levels are listed below.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP high (V) | 1.601 | 1.576 | 1.622 | 1.540 | 1.606 | 1.583 | 1.622 |
| GNP low (V) | 0.434 | 0.407 | 0.468 | 0.389 | 0.449 | 0.416 | 0.494 |
| GNN high (V) | 1.601 | 1.576 | 1.622 | 1.540 | 1.606 | 1.583 | 1.622 |
| GNN low (V) | 0.434 | 0.407 | 0.468 | 0.389 | 0.449 | 0.416 | 0.494 |
| GPP high (V) | 0.602 | 0.600 | 0.600 | 0.572 | 0.598 | 0.602 | 0.584 |
| GPP low (V) | -0.553 | -0.568 | -0.539 | -0.585 | -0.544 | -0.557 | -0.530 |
| GPN high (V) | 0.602 | 0.600 | 0.600 | 0.572 | 0.598 | 0.602 | 0.584 |
| GPN low (V) | -0.553 | -0.568 | -0.540 | -0.585 | -0.544 | -0.557 | -0.530 |

Rb holds each gate's average at VN or VP, so the nfet gates swing about VN and
the pfet gates about VP. Each 10-90 % time below is the mean over the window's
240 edges of one sense.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP rise (ps) | 134.4 | 131.9 | 125.8 | 129.2 | 128.5 | 117.2 | 120.2 |
| GNP fall (ps) | 52.0 | 54.4 | 59.9 | 55.4 | 64.7 | 52.6 | 54.5 |
| GNN rise (ps) | 134.4 | 131.8 | 125.8 | 129.2 | 128.4 | 117.2 | 120.3 |
| GNN fall (ps) | 52.0 | 54.4 | 59.9 | 55.4 | 64.7 | 52.6 | 54.4 |
| GPP rise (ps) | 123.0 | 79.7 | 122.0 | 79.6 | 118.2 | 73.2 | 124.8 |
| GPP fall (ps) | 51.8 | 38.4 | 66.2 | 44.2 | 66.5 | 36.9 | 66.3 |
| GPN rise (ps) | 123.0 | 79.8 | 122.0 | 79.6 | 118.2 | 73.2 | 124.7 |
| GPN fall (ps) | 51.7 | 38.4 | 66.2 | 44.2 | 66.6 | 36.8 | 66.2 |

Every gate rises 1.8 to 2.6 times slower than it falls, because each final
stage pulls up through a pfet_01v8_lvt of L 0.35 um and down through an
nfet_01v8_lvt of L 0.15 um. The pfet gates' edges take 37 to 80 ps at -40 C
and 52 to 125 ps at 27 C and 85 C.

### 3.2 Duty

lo_duty is read as the specification defines it. An nfet gate's duty is the
share of the window in which V(gate) - V(VCM) is above the switch's threshold
at the operating point. A pfet gate's duty is its high time at its own
mid-level, (highest + lowest) / 2. The limit is 47 to 53 %.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP (%) | 50.95 | 50.61 | 50.54 | 51.44 | 51.62 | 50.49 | 49.33 |
| GNN (%) | 50.96 | 50.62 | 50.54 | 51.44 | 51.62 | 50.50 | 49.33 |
| GPP (%) | 49.07 | 50.78 | 48.14 | 52.57 | 48.07 | 49.94 | 49.29 |
| GPN (%) | 49.06 | 50.77 | 48.14 | 52.57 | 48.08 | 49.98 | 49.29 |

Every gate lies inside the limit. The nfet gates conduct for 49.33 % (ff 85 C)
to 51.62 % (ss 85 C). The pfet gates are high for 48.07 % (ss 85 C) to 52.57 %
(ss -40 C), and the latter is the closest to a limit, 0.43 points from 53 %.
The two gates of a kind agree within 0.04 points.

### 3.3 Coupling ratio

k is the gate's swing over the swing of the driver output that feeds it (ON
for an nfet gate, OP for a pfet gate), both over the window.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| ON of xda, for GNP (V) | 1.255 | 1.262 | 1.237 | 1.219 | 1.226 | 1.277 | 1.230 |
| OP of xda, for GPN (V) | 1.221 | 1.229 | 1.209 | 1.201 | 1.195 | 1.236 | 1.203 |
| ON of xdb, for GNN (V) | 1.255 | 1.262 | 1.237 | 1.219 | 1.226 | 1.277 | 1.230 |
| OP of xdb, for GPP (V) | 1.221 | 1.229 | 1.209 | 1.201 | 1.195 | 1.236 | 1.203 |
| k at GNP | 0.929 | 0.927 | 0.932 | 0.944 | 0.944 | 0.913 | 0.917 |
| k at GNN | 0.929 | 0.927 | 0.932 | 0.944 | 0.944 | 0.913 | 0.917 |
| k at GPP | 0.946 | 0.951 | 0.943 | 0.963 | 0.956 | 0.938 | 0.926 |
| k at GPN | 0.946 | 0.951 | 0.943 | 0.963 | 0.956 | 0.938 | 0.926 |

k runs from 0.913 to 0.944 at the nfet gates and from 0.926 to 0.963 at the
pfet gates, below Cc / (Cc + Cg) with Cg at rest, which is 0.96 to 0.97 at the
nfet gates and 0.93 to 0.98 at the pfet gates (section 6.1). It is lowest at
ff, where Cc is smallest, and highest at ss, where it is largest.

### 3.4 Supply current

The two drivers take VDDA from a source of their own, so their current is read
apart from the rest of the chain. The rest of VDDA is rp_biasgen, rp_enls and
the fixture's mirror, which itself takes 10 uA on its diode side. The 1.8 V
figure is the buffer's. Most of it flows through rp_enls's pull-down XPD,
which is held on by VDDA and sinks the buffer's high output.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| both drivers, LO running (mA) | 1.765 | 1.652 | 1.869 | 1.450 | 1.631 | 1.866 | 2.154 |
| both drivers, LO standing (uA) | 0.297 | 0.002 | 4.007 | 0.000 | 0.613 | 0.051 | 20.603 |
| rest of VDDA, LO running (uA) | 25.52 | 24.71 | 26.08 | 23.69 | 24.98 | 26.04 | 27.54 |
| 1.8 V buffer (uA) | 4.32 | 5.04 | 3.91 | 4.15 | 3.31 | 6.04 | 4.59 |

With the LO running the two drivers draw 1.45 mA (ss -40 C) to 2.15 mA (ff 85
C). With the LO standing they draw 20.6 uA at ff 85 C and at most 4.0 uA at
the other corners. The whole chain draws at most 2.18 mA from VDDA (ff 85 C).

### 3.5 EN and ENB while the LO runs

EN and ENB reach the transmission gates through rp_enls's series resistors,
and each transmission gate's own gate capacitance couples the LO back onto
them. Their levels over the window are listed below.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| EN highest (V) | 1.295 | 1.309 | 1.281 | 1.303 | 1.286 | 1.308 | 1.272 |
| EN lowest (V) | 1.167 | 1.168 | 1.168 | 1.171 | 1.171 | 1.165 | 1.168 |
| ENB highest (V) | 0.044 | 0.042 | 0.042 | 0.038 | 0.040 | 0.045 | 0.042 |
| ENB lowest (V) | -0.067 | -0.068 | -0.062 | -0.052 | -0.057 | -0.081 | -0.067 |

EN ripples between 1.165 and 1.309 V and ENB between -0.081 and 0.045 V at the
LO rate. The ripple is counted in the oxide voltages of section 5.

## 4. Final stages cut to a quarter

Run B repeats the restart with each driver's final stages cut to a quarter of
their fingers: XNPF W 12 nf 8 to W 3 nf 2, XPPF W 36 nf 12 to W 9 nf 3, XNNF W
6 nf 4 to W 1.5 nf 1 and XPNF W 12 nf 8 to W 3 nf 2. run.sh writes the
quartered netlist into the run's folder from cells/rp_lodrv.spice, and fails
the run unless all four lines were changed. The specification requires lo_duty
to fail on this driver. The duty at the four gates is listed below.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP duty (%) | 45.97 | 46.43 | 45.28 | 46.23 | 46.05 | 46.44 | 44.73 |
| GNN duty (%) | 45.97 | 46.43 | 45.35 | 46.22 | 46.04 | 46.45 | 44.67 |
| GPP duty (%) | 41.35 | 46.32 | 39.08 | 47.66 | 38.94 | 44.29 | 41.29 |
| GPN duty (%) | 41.36 | 46.32 | 39.08 | 47.66 | 38.94 | 44.29 | 41.27 |
| k at GNP | 0.934 | 0.934 | 0.935 | 0.946 | 0.946 | 0.915 | 0.921 |
| k at GNN | 0.934 | 0.934 | 0.935 | 0.946 | 0.946 | 0.915 | 0.921 |
| k at GPP | 0.949 | 0.953 | 0.944 | 0.964 | 0.959 | 0.936 | 0.925 |
| k at GPN | 0.949 | 0.952 | 0.944 | 0.964 | 0.959 | 0.936 | 0.925 |
| both drivers (mA) | 0.841 | 0.802 | 0.887 | 0.695 | 0.771 | 0.924 | 1.039 |

The nfet gates conduct for 44.67 to 46.45 %, under 47 % at every corner, so
lo_duty fails at every corner as required. The pfet gates fall under 47 % at
six corners but read 47.66 % at ss -40 C, so there the row fails on the nfet
gates alone. k hardly moves, because it is set by Cc against the gate, but the
quartered stages no longer reach the rails within a half period. The driver
outputs and the gates then swing as follows.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP high (V) | 1.399 | 1.374 | 1.418 | 1.305 | 1.378 | 1.409 | 1.441 |
| GNP low (V) | 0.629 | 0.596 | 0.659 | 0.619 | 0.666 | 0.592 | 0.660 |
| GPP high (V) | 0.488 | 0.482 | 0.474 | 0.457 | 0.472 | 0.490 | 0.451 |
| GPP low (V) | -0.352 | -0.389 | -0.326 | -0.384 | -0.326 | -0.378 | -0.325 |
| ON of xda (V) | 0.824 | 0.834 | 0.811 | 0.725 | 0.752 | 0.893 | 0.848 |
| OP of xda (V) | 0.885 | 0.914 | 0.848 | 0.872 | 0.832 | 0.927 | 0.839 |
| GNP rise (ps) | 135 | 142 | 128 | 142 | 129 | 134 | 126 |
| GNP fall (ps) | 94 | 83 | 109 | 98 | 115 | 69 | 96 |
| GPP rise (ps) | 131 | 98 | 138 | 116 | 133 | 93 | 143 |
| GPP fall (ps) | 85 | 61 | 114 | 66 | 111 | 59 | 113 |
| pfet_vov_peak, XPP (mV) | 361.5 | 163.8 | 536.4 | 6.4 | 386.1 | 304.8 | 683.2 |

ON now swings 0.73 to 0.89 V, against 1.22 to 1.28 V with the full stages, and
the gates' edges take up to 143 ps. The nfet gates' highest level falls to
1.30 to 1.44 V, so they cross the switch's threshold later on the rising edge
and earlier on the falling one. pfet_vov_peak falls to 6.4 mV at ss -40 C,
which would fail its own row too. The drivers draw about half the current of
the full stages.

## 5. Oxide voltage

vox is the largest of abs(VGS), abs(VGD) and abs(VGB) of a device, from node
voltages, over the span given for each run. For the quad's switches the source
is RF, the drain IFP or IFN and the body VCM. For each driver's transmission
gate the table gives XTN (gate EN, body VSSA), XTP (gate ENB, body VDDA) and
the pull-down XPD (gate ENB, source and body VSSA), all with A as the drain.
The limit is 1.95 V for the quad.

### 5.1 Restart

Run A reads vox over 0 to 135 ns after the restart.

| device | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP switch (V) | 1.309 | 1.364 | 1.278 | 1.371 | 1.282 | 1.331 | 1.254 |
| GNN switch (V) | 1.709 | 1.763 | 1.661 | 1.779 | 1.688 | 1.714 | 1.603 |
| GPP switch (V) | 0.856 | 0.818 | 0.919 | 0.856 | 0.883 | 0.810 | 0.946 |
| GPN switch (V) | 1.331 | 1.260 | 1.387 | 1.238 | 1.344 | 1.275 | 1.409 |
| xda XTN (V) | 1.309 | 1.327 | 1.292 | 1.322 | 1.298 | 1.323 | 1.280 |
| xda XTP (V) | 1.321 | 1.322 | 1.315 | 1.304 | 1.312 | 1.334 | 1.316 |
| xda XPD (V) | 1.231 | 1.225 | 1.232 | 1.228 | 1.237 | 1.222 | 1.226 |
| xdb XTN (V) | 1.309 | 1.327 | 1.292 | 1.322 | 1.298 | 1.323 | 1.280 |
| xdb XTP (V) | 1.321 | 1.322 | 1.315 | 1.304 | 1.312 | 1.334 | 1.316 |
| xdb XPD (V) | 1.230 | 1.225 | 1.230 | 1.228 | 1.234 | 1.221 | 1.223 |

The worst is 1.779 V at GNN at ss -40 C, 171 mV under the limit. GNN is the
gate whose driver rested low at the operating point (LON low), so the LO's
first rising edge lifts it from VN by the coupled swing before Rb has restored
its average. GNP's driver rested high, and its gate stays within 1.371 V. At
the pfet gates GPN, whose driver rested high, reaches 1.409 V (ff 85 C). The
transmission gates stay within 1.334 V, set by the LO's full swing against EN
and ENB with their LO ripple.

### 5.2 Enable edge

Run C reads vox over the first 15 ns after the enable edge (1 to 16 ns of the
run), from the EN-low rest with the LO running.

| device | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP switch (V) | 1.247 | 1.316 | 1.209 | 1.316 | 1.207 | 1.290 | 1.190 |
| GNN switch (V) | 1.256 | 1.318 | 1.219 | 1.319 | 1.215 | 1.291 | 1.203 |
| GPP switch (V) | 0.849 | 0.828 | 0.904 | 0.842 | 0.855 | 0.814 | 0.942 |
| GPN switch (V) | 0.847 | 0.825 | 0.903 | 0.814 | 0.854 | 0.809 | 0.943 |
| xda XTN (V) | 1.296 | 1.309 | 1.287 | 1.303 | 1.288 | 1.309 | 1.283 |
| xda XTP (V) | 1.266 | 1.267 | 1.260 | 1.251 | 1.254 | 1.280 | 1.265 |
| xda XPD (V) | 1.203 | 1.203 | 1.204 | 1.203 | 1.204 | 1.203 | 1.204 |
| xdb XTN (V) | 1.296 | 1.309 | 1.287 | 1.303 | 1.288 | 1.309 | 1.283 |
| xdb XTP (V) | 1.266 | 1.267 | 1.260 | 1.251 | 1.254 | 1.280 | 1.265 |
| xdb XPD (V) | 1.203 | 1.203 | 1.205 | 1.203 | 1.203 | 1.203 | 1.209 |

The largest is 1.319 V at GNN at ss -40 C, 631 mV under the limit. At the edge
the nfet-gate drivers leave their rest at VDDA and the pfet-gate drivers
theirs at VSSA, so the nfet gates first swing lower and the pfet gates higher
than in steady state. The nfet gates stay within 1.319 V and the pfet gates
within 0.943 V. The transmission gates reach 1.309 V, much as on the restart.

## 6. Settling

The specification's settle rule reads a gate's average, V(VN) and the IF
common mode over the window 35 to 135 ns after an event. Each may move at most
1 mV between the mean over the window's first tenth and the mean over its last
tenth.

### 6.1 Bias time constant

Each gate's average is restored through Rb into Cc + Cg. Rb and Cc are read at
the corner from copies of the cells' resistors and capacitors on nodes of
their own (Rb from its DC current at 0.1 V, Cc from its AC current at 100
MHz), and Cg is the switch's cgg at the operating point, where the nfets rest
just below threshold and the pfets at VP (run A).

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| Rb of the nfet gates (kohm) | 4.29 | 4.18 | 4.42 | 4.68 | 4.95 | 3.63 | 3.84 |
| Rb of the pfet gates (kohm) | 1.43 | 1.39 | 1.47 | 1.57 | 1.66 | 1.20 | 1.27 |
| Cc of the nfet gates (pF) | 0.459 | 0.459 | 0.459 | 0.518 | 0.518 | 0.403 | 0.403 |
| Cc of the pfet gates (pF) | 1.474 | 1.474 | 1.474 | 1.655 | 1.655 | 1.303 | 1.303 |
| Cg at GNP (fF) | 15.1 | 16.0 | 14.6 | 16.4 | 14.9 | 15.6 | 14.2 |
| Cg at GNN (fF) | 15.1 | 16.0 | 14.6 | 16.4 | 14.9 | 15.6 | 14.2 |
| Cg at GPP (fF) | 44.2 | 29.5 | 76.2 | 30.5 | 53.0 | 32.7 | 94.5 |
| Cg at GPN (fF) | 44.2 | 29.5 | 76.2 | 30.5 | 53.0 | 32.7 | 94.5 |
| Rb(Cc+Cg) at GNP (ns) | 2.04 | 1.99 | 2.10 | 2.50 | 2.64 | 1.52 | 1.60 |
| Rb(Cc+Cg) at GNN (ns) | 2.04 | 1.99 | 2.10 | 2.50 | 2.64 | 1.52 | 1.60 |
| Rb(Cc+Cg) at GPP (ns) | 2.17 | 2.10 | 2.28 | 2.65 | 2.83 | 1.61 | 1.77 |
| Rb(Cc+Cg) at GPN (ns) | 2.17 | 2.10 | 2.28 | 2.65 | 2.83 | 1.61 | 1.77 |

The time constant is 1.5 to 2.6 ns at the nfet gates and 1.6 to 2.8 ns at the
pfet gates, longest at ss 85 C, where both res_high_po and the MIM capacitor
are at their high corner. Cg is at most 7.3 % of Cc (GPP at ff 85 C, where the
pfet already conducts at rest). The window opens at 35 ns, 12 or more time
constants after the restart, so what remains then is VN's own slow recovery,
which the nfet gates follow.

### 6.2 Restart

The residue is each node's mean over the window's first tenth, 35 to 45 ns,
minus its value at the operating point (run A).

| node | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP average (mV) | -0.782 | -0.932 | -1.171 | -0.769 | -0.328 | -1.206 | -1.938 |
| GNN average (mV) | -0.768 | -0.900 | -1.172 | -0.754 | -0.366 | -1.169 | -1.916 |
| GPP average (mV) | 0.118 | 0.125 | 0.112 | 0.237 | 0.207 | 0.076 | 0.057 |
| GPN average (mV) | -0.068 | -0.067 | -0.075 | -0.080 | -0.153 | -0.027 | -0.033 |
| VN (mV) | -0.771 | -0.914 | -1.161 | -0.758 | -0.342 | -1.184 | -1.915 |
| VP (mV) | 0.028 | 0.036 | 0.023 | 0.091 | 0.029 | 0.029 | 0.022 |
| VCM (mV) | 0.001 | 0.041 | 0.008 | -0.115 | -0.013 | 0.004 | 0.074 |
| IF common mode (mV) | 0.049 | -0.032 | 0.220 | -0.101 | 0.060 | 0.019 | 0.479 |

The drift is the mean over 125 to 135 ns minus the mean over 35 to 45 ns.

| node | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP average (mV) | 0.015 | 0.030 | 0.038 | -0.002 | -0.034 | 0.069 | 0.111 |
| GNN average (mV) | 0.089 | 0.089 | 0.111 | 0.102 | 0.078 | 0.105 | 0.154 |
| GPP average (mV) | 0.008 | 0.007 | 0.013 | 0.015 | -0.016 | 0.012 | 0.030 |
| GPN average (mV) | 0.002 | 0.005 | 0.000 | 0.013 | 0.026 | -0.004 | -0.003 |
| VN (mV) | 0.046 | 0.057 | 0.065 | 0.046 | 0.018 | 0.082 | 0.121 |
| VP (mV) | 0.001 | 0.001 | 0.001 | 0.002 | 0.001 | 0.001 | 0.003 |
| VCM (mV) | -0.004 | -0.029 | -0.017 | 0.130 | 0.013 | -0.002 | -0.092 |
| IF common mode (mV) | -0.044 | 0.052 | -0.219 | 0.125 | -0.052 | -0.001 | -0.483 |

Every node meets the settle rule. The largest drift is the IF common mode's
-0.483 mV at ff 85 C, 0.52 mV inside the limit, and the gate averages move at
most 0.154 mV (GNN, ff 85 C). Over the first tenth VN is still 0.34 to 1.91 mV
below its operating point. It returns with its filter's time constant of about
1.4 us (section 6.3), and the nfet gate averages follow it, so both still
drift by up to 0.15 mV across the window.

### 6.3 Enable edge

Runs C and D start from EN low, where OP rests at VSSA and ON at VDDA. At the
edge both nfet-gate drivers start a 50 % square, so the mean of each ON falls
by 0.6 V and the nfet gates' averages fall with it, by up to 649 mV. Rb
restores them within a few of its time constants by drawing Cc times 0.6 V,
about 0.55 pC in all, from VN through the two resistors, and VN dips by 37.7
to 47.1 mV. The pfet-gate drivers' means rise by 0.6 V, and their charge goes
into VP, which rp_biasgen holds at VSSA.

The residue and the drift over the window 35 to 135 ns after the edge are
listed below (run C).

| node | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP average (mV) | -41.76 | -41.59 | -42.39 | -46.66 | -46.73 | -36.90 | -38.17 |
| GNN average (mV) | -41.75 | -41.67 | -42.31 | -46.64 | -46.62 | -37.10 | -38.20 |
| GPP average (mV) | 0.13 | 0.06 | 0.16 | 0.22 | 0.37 | -0.03 | 0.05 |
| GPN average (mV) | -0.05 | 0.02 | -0.10 | -0.06 | -0.12 | 0.11 | -0.03 |
| VN (mV) | -41.68 | -41.57 | -42.26 | -46.55 | -46.56 | -36.97 | -38.12 |
| VP (mV) | 0.03 | 0.04 | 0.02 | 0.09 | 0.05 | 0.03 | 0.02 |
| VCM (mV) | -0.10 | 0.00 | -0.06 | -0.25 | -0.09 | -0.06 | 0.03 |
| IF common mode (mV) | 0.16 | -0.02 | 0.43 | -0.15 | 0.38 | 0.04 | 0.58 |

| node | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP average (mV) | 2.435 | 2.497 | 2.401 | 2.535 | 2.391 | 2.578 | 2.439 |
| GNN average (mV) | 2.493 | 2.556 | 2.457 | 2.633 | 2.504 | 2.490 | 2.473 |
| GPP average (mV) | -0.014 | -0.003 | -0.008 | -0.008 | -0.121 | -0.055 | 0.017 |
| GPN average (mV) | 0.001 | -0.004 | -0.008 | -0.001 | -0.105 | 0.057 | 0.001 |
| VN (mV) | 2.462 | 2.527 | 2.414 | 2.583 | 2.424 | 2.521 | 2.444 |
| VP (mV) | -0.001 | -0.000 | -0.001 | -0.001 | -0.019 | 0.000 | 0.002 |
| VCM (mV) | 0.023 | -0.043 | -0.042 | 0.213 | 0.001 | 0.001 | -0.136 |
| IF common mode (mV) | -0.260 | -0.041 | -0.547 | 0.089 | -0.493 | -0.104 | -0.707 |

The 1 mV rule would fail after the enable edge: VN and the nfet gates'
averages move by 2.39 to 2.63 mV across the window, because VN is still
returning from its dip. The specification applies the rule to the restart's
window only, and reads the enable edge for vox_max over 15 ns, so this is no
row's failure. It is the time that design review U2 asks for, given below. The pfet gates' averages, VP, VCM and the IF common mode meet it, the
largest being -0.707 mV (the IF common mode, ff 85 C).

The time from the edge until a node's average stays within 1 mV of its final
value is read by tools/settle.tcl on the period averages. Run D reads the nfet
gates and VN over 8 us, with the run's last LO period as the final value, and
each must stay within the band for the run's last 1 us.

| settles within 1 mV | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP average (us) | 5.43 | 5.44 | 5.81 | 6.71 | 5.93 | 4.61 | 5.51 |
| GNN average (us) | 5.39 | 5.59 | 6.16 | 6.46 | 6.18 | 4.76 | 5.56 |
| VN (us) | 5.30 | 5.18 | 5.45 | 5.70 | 5.93 | 4.56 | 4.85 |

Every gate's average is within 1 mV of its final value 6.71 us (GNP, ss -40 C)
after the edge, later than VN by up to 1.01 us. The nfet gates' averages
follow VN with a little more scatter from period to period, so they enter the
band later. Run C reads the pfet gates, VP and VCM at reltol 1e-5, with the
last period at 400 ns as the final value and its last 100 ns within the band.

| settles within 1 mV | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GPP average (ns) | 21.9 | 20.0 | 23.3 | 25.8 | 30.5 | 15.5 | 17.9 |
| GPN average (ns) | 21.2 | 19.3 | 22.5 | 24.4 | 28.2 | 15.2 | 17.6 |
| VP (ns) | 15.5 | 13.9 | 16.8 | 18.1 | 21.2 | 10.9 | 13.6 |
| VCM (ns) | 15.9 | 23.2 | 13.8 | 32.1 | 19.4 | 14.0 | 20.6 |

They settle within 33 ns. At reltol 1e-4 the pfet gates' period averages
wander by up to 0.9 mV over microseconds at ss -40 C, too much for a 1 mV
band, so run D does not read them.

The peaks and VN's tail are listed below, the pfet gate, VP and VCM from run C
and the rest from run D. The nfet gate's excursion depends on where in the LO
period the edge falls.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| VN dip (mV) | 42.2 | 42.2 | 42.7 | 47.1 | 46.9 | 37.7 | 38.7 |
| GNP average, largest excursion (mV) | 481 | 444 | 376 | 367 | 649 | 431 | 314 |
| GPP average, largest excursion (mV) | 350 | 357 | 331 | 443 | 332 | 373 | 341 |
| VP peak (mV) | 58.3 | 48.5 | 60.0 | 63.7 | 59.6 | 52.6 | 72.1 |
| VCM peak (mV) | 6.70 | 9.25 | 8.80 | 9.08 | 6.36 | 7.40 | 12.27 |
| VN at 8 us against its operating point (mV) | -0.181 | -0.137 | -0.220 | -0.289 | -0.404 | 0.023 | -0.080 |
| VN tail's time constant, 5 to 7 us (us) | 1.48 | 1.44 | 1.53 | 1.58 | 1.69 | 1.28 | 1.36 |
| VN tail left after 8 us (mV) | -0.195 | -0.165 | -0.234 | -0.306 | -0.415 | -0.073 | -0.110 |

VN's time constant from its tail, 1.28 to 1.69 us, is 7 to 9 % longer than the
1.19 to 1.55 us of rp_biasgen alone ("Bias generator study", section 6),
because the two Cc of 0.40 to 0.52 pF hang on VN through Rb at these
frequencies and add to its 12.2 pF. At 8 us VN is still 0.07 to 0.41 mV short
of where its tail is heading, which is within 0.1 mV of VN's operating point.
Against that fitted final value the settling times become the following.

| settles within 1 mV of the fitted final value | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP average (us) | 5.69 | 5.66 | 6.13 | 7.14 | 6.51 | 4.70 | 5.65 |
| GNN average (us) | 5.65 | 5.81 | 6.48 | 6.89 | 6.76 | 4.85 | 5.70 |
| VN (us) | 5.57 | 5.40 | 5.77 | 6.13 | 6.51 | 4.65 | 4.99 |
| VN's fitted final value against its operating point (mV) | 0.013 | 0.028 | 0.015 | 0.017 | 0.010 | 0.096 | 0.030 |

The channel therefore needs up to 7.14 us (GNP, ss -40 C) after the enable
edge before every gate's average is within 1 mV of its final value. VN's
network is sized for noise ("Bias generator study", section 6), and its
recovery sets this time.

Run D is made at reltol 1e-4. Its period averages of VN 100, 200 and 400 ns
after the edge differ from run C's, made at 1e-5, as follows.

| VN, one period at | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| 100 ns, l4 minus l3 (mV) | -0.001 | -0.006 | 0.009 | -0.016 | -0.014 | -0.002 | 0.015 |
| 200 ns, l4 minus l3 (mV) | -0.002 | -0.005 | 0.009 | -0.017 | -0.013 | 0.004 | 0.014 |
| 400 ns, l4 minus l3 (mV) | -0.004 | -0.001 | 0.009 | -0.019 | -0.011 | 0.013 | 0.012 |
| 100 ns, l3 against the operating point (mV) | -40.02 | -39.87 | -40.63 | -44.81 | -44.92 | -35.27 | -36.47 |
| 400 ns, l3 against the operating point (mV) | -32.67 | -32.35 | -33.39 | -37.04 | -37.58 | -27.87 | -29.23 |

They agree within 19 uV over the first 400 ns. Beyond that no run at 1e-5 was
made, so the microsecond figures rest on run D alone.

## 7. pfet overdrive

pfet_vov_peak is read per switch pfet as V(VCM) minus the least gate voltage
in the window, minus abs(vth) of that pfet at the run's operating point.
V(VCM) is taken as its mean over the window. The limit is at least 150 mV.

### 7.1 At 50 % LO duty

The figures of run A are listed below.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| abs(vth) of XPP (mV) | 293 | 436 | 168 | 546 | 278 | 325 | 58 |
| abs(vth) of XPN (mV) | 293 | 436 | 168 | 546 | 278 | 325 | 58 |
| GPP lowest, 50 % (V) | -0.553 | -0.568 | -0.539 | -0.585 | -0.544 | -0.557 | -0.530 |
| GPN lowest, 50 % (V) | -0.553 | -0.568 | -0.540 | -0.585 | -0.544 | -0.557 | -0.530 |
| XPP, 50 % (mV) | 562.5 | 343.6 | 749.6 | 207.3 | 604.7 | 484.2 | 888.1 |
| XPN, 50 % (mV) | 562.5 | 343.6 | 749.6 | 207.3 | 604.7 | 484.2 | 888.1 |

The worst is 207.3 mV at ss -40 C, 57.3 mV above the limit, where the
pfet_01v8_lvt's threshold is 546 mV and the gates reach -0.585 V. At the hot
corners the threshold falls to 58 to 278 mV and the overdrive rises to 605 to
888 mV.

### 7.2 At a shared 47 % LO duty

Run E repeats the restart with LOP and LON each high for 47 % of the period at
mid-level. LOP falls as LON rises, as at 50 %, and both are low for the 6 % of
the period that follows LON's fall. The figures over the same window are
listed below, with the gates' duties for reference.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GPP lowest (V) | -0.531 | -0.555 | -0.510 | -0.572 | -0.515 | -0.543 | -0.503 |
| GPN lowest (V) | -0.508 | -0.523 | -0.497 | -0.528 | -0.493 | -0.521 | -0.494 |
| XPP (mV) | 540.9 | 330.7 | 720.5 | 194.2 | 575.4 | 469.8 | 860.8 |
| XPN (mV) | 518.3 | 298.0 | 707.5 | 150.4 | 553.3 | 447.9 | 852.2 |
| GNP duty (%) | 47.54 | 47.49 | 47.31 | 47.94 | 47.80 | 47.24 | 46.68 |
| GNN duty (%) | 48.64 | 49.45 | 47.63 | 50.19 | 48.84 | 48.61 | 46.63 |
| GPP duty (%) | 47.10 | 49.54 | 45.68 | 51.71 | 45.44 | 48.53 | 46.51 |
| GPN duty (%) | 45.23 | 47.11 | 44.44 | 47.98 | 43.46 | 46.80 | 45.93 |

XPN reads 150.4 mV at ss -40 C, 0.4 mV above the limit, and XPP 194.2 mV. A
pfet gate's lowest level lies below VP by about k times the driver's swing
times the share of the period in which the gate is high, which is now 47 %
rather than 50 %. At ss -40 C GPP's lowest level rises by 13 mV and GPN's by
57 mV. The two differ because the LO edges are not placed alike: GPN falls
with LOP while LON rises, and GPP falls with LON into the gap. The row passes
at every corner, but at ss -40 C only by a margin that the placement of the
gap, or any duty error below 47 %, would remove.

## 8. Enable level shifter

rp_enls's pull-down XPD was widened from W 0.42 um to W 0.78 um (L 4 um) after
the runs above, because rp::switch_array draws no narrower device, and run F
was repeated with the cell as drawn (run F2, `doc/studies/run.sh l6` at
95bd548). Every figure in this section is from run F2. Run F, with the narrow
pull-down, gave the same levels within 12 mV and the same delays within
0.25 ns. The rest of the study keeps the narrow pull-down, which loads EN18
and nothing else.

Run F2 reads rp_enls on the full LO path, with the LO running and both
drivers' transmission gates, XPD, XNN2 and XPN2 as its load. Its levels at the
operating point are listed below, with the 1.8 V input low and high, and with
the 1.8 V supply and input at 0 V, which leaves the sky130_fd_sc_hd buffer
unpowered.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| EN18, input low (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| EN, input low (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| ENB, input low (V) | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 |
| EN18, input high (V) | 1.783 | 1.780 | 1.785 | 1.780 | 1.784 | 1.779 | 1.785 |
| EN, input high (V) | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 |
| ENB, input high (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| EN18, 1.8 V at 0 V (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| EN, 1.8 V at 0 V (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| ENB, 1.8 V at 0 V (V) | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 | 1.200 |

With the 1.8 V domain unpowered EN18 is held at VSSA by XPD, and EN reads at
most 28 uV (ff 85 C) with ENB at VDDA, so the channel stays disabled. With
the input high the buffer's output stands at 1.78 V against XPD.

The delays run from the 1.8 V input at 0.9 V to EN or ENB at 0.6 V. The input
rises at 1 ns and falls at 16 ns, with the LO running.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| EN rises (ps) | 658 | 850 | 600 | 1177 | 766 | 636 | 509 |
| ENB falls (ps) | 856 | 811 | 1063 | 849 | 1063 | 802 | 1064 |
| EN falls (ps) | 3730 | 5418 | 2888 | 7164 | 3645 | 4209 | 2331 |
| ENB rises (ps) | 3278 | 4330 | 2753 | 5406 | 3256 | 3510 | 2337 |
| EN 10-90 % rise (ps) | 1015 | 1372 | 840 | 1840 | 1175 | 1044 | 851 |
| ENB 90-10 % fall (ps) | 3595 | 3176 | 4007 | 3329 | 4182 | 2995 | 3603 |

The enable delay is 0.51 to 1.18 ns to EN, slowest at ss -40 C, and 0.80 to
1.06 ns to ENB. ENB then takes 3.0 to 4.2 ns from 90 % to 10 % of its swing.
The disable is slower, 2.3 to 7.2 ns to EN and 2.3 to 5.4 ns to ENB. On enable
node X, which drives ENB through XRB and the second inverter, is pulled down
by XNA with 1.8 V on its gate. On disable it is pulled up by XPA alone, a
pfet_01v8 of W 2 um with 1.2 V across it.

## 9. EN low

Run G holds EN low and runs the LO, once with the 1.8 V supply on and once
with it and the buffer's input at 0 V. Each gain is the rectangular-window DFT
bin of V(IFP) - V(IFN) at 10 MHz over 5 to 105 ns, one whole IF period, over
the bin of V(RF) at 2.41 GHz over the same window. The feedthrough rows take
the 2.41 GHz bin of V(IFP), and of V(IFP) - V(IFN), over that of V(RF). The
rest levels are read at the operating point, where the pfets' sources and
drains sit at VCM.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| EN (mV), 1.8 V on | 0.0001 | 0.0000 | 0.0055 | 0.0000 | 0.0009 | 0.0000 | 0.0285 |
| EN (mV), 1.8 V at 0 V | 0.0001 | 0.0000 | 0.0055 | 0.0000 | 0.0009 | 0.0000 | 0.0285 |
| XPP, V(RF) - V(GPP) - abs(vth) (mV) | 9.9 | -224.8 | 210.1 | -377.3 | 60.4 | -73.2 | 358.0 |
| XPN, V(RF) - V(GPN) - abs(vth) (mV) | 9.9 | -224.8 | 210.1 | -377.3 | 60.4 | -73.2 | 358.0 |
| XNP, V(GNP) - V(RF) - vth (mV) | -48.3 | -43.3 | -48.7 | -31.0 | -35.7 | -55.3 | -61.3 |
| conversion gain, 1.8 V on (dB) | -109.8 | -130.0 | -91.1 | -127.3 | -96.5 | -131.4 | -85.1 |
| conversion gain, 1.8 V at 0 V (dB) | -109.8 | -130.0 | -91.1 | -127.3 | -96.5 | -131.5 | -85.1 |
| 2.41 GHz at V(IFP) (dB) | -10.2 | -8.6 | -8.5 | -7.8 | -10.2 | -9.6 | -6.7 |
| 2.41 GHz at V(IFP) - V(IFN) (dB) | -164.4 | -174.9 | -155.7 | -173.8 | -151.0 | -178.7 | -144.9 |

With EN low the conversion gain is -131.5 to -85.1 dB, at least 45.1 dB under
the specification's limit of -40 dB. With the 1.8 V supply at 0 V it is the
same within 0.01 dB, because EN then reads within 28 uV of VSSA (section 8).
The gates rest still, and the largest gain is at the hot corners, where the
pfets conduct at rest.

At rest the pfets' gates sit at VP, so VSG is V(VCM). It exceeds the
pfet_01v8_lvt's threshold by 9.9 to 358.0 mV at 27 C and 85 C, and falls short
of it by 73.2 to 377.3 mV at -40 C. The nfets rest 31.0 to 61.3 mV under their
threshold. V(IFP) carries the 2.41 GHz RF at -10.2 to -6.7 dB against V(RF) at
27 C and 85 C, and at -9.6 to -7.8 dB at -40 C, where the pfets are off, so
the pfets' rest conduction adds little to it. The feedthrough reaches both IF
nodes alike: V(IFP) - V(IFN) carries it at -179 to -145 dB. It lies at the RF
frequency, and the 10 MHz bin holds none of it.

## 10. Conversion gain with EN high

The conversion gain with EN high is read on run A's window, 35 to 135 ns after
the restart, which holds one whole IF period and 241 whole RF periods. It is
the rectangular-window DFT bin of V(IFP) - V(IFN) at 10 MHz over the bin of
V(RF) at 2.41 GHz, for reference.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| conversion gain, EN high (dB) | -0.06 | -1.18 | -0.49 | -2.73 | -0.39 | 0.12 | -1.09 |

The gain runs from -2.73 dB (ss -40 C) to 0.12 dB (ff -40 C). It is lowest at
ss -40 C, where the pfets' overdrive is least (section 7).

## 11. Drivers and quad extracted

Run H repeats the restart of run A with rp_lodrv and rp_quad taken from their
"c" extraction, as signoff extracted them in `make test` at 306e571, and with
rp_biasgen and rp_enls on their schematics (`doc/studies/run.sh e1`, run from a
checkout of 45dbc28 with the deck added, the narrow pull-down in rp_enls). The
block's own wiring between the parts is not in it. The rows it reads are
listed below.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| GNP duty (%) | 49.41 | 49.95 | 48.25 | 50.39 | 47.23 | 48.92 | 48.06 |
| GNN duty (%) | 49.41 | 49.95 | 48.28 | 50.39 | 47.26 | 48.92 | 48.05 |
| GPP duty (%) | 49.22 | 51.11 | 47.94 | 53.71 | 47.27 | 50.46 | 49.41 |
| GPN duty (%) | 49.22 | 51.11 | 47.94 | 53.71 | 47.26 | 50.45 | 49.41 |
| k at GNP | 0.924 | 0.925 | 0.924 | 0.938 | 0.934 | 0.906 | 0.910 |
| k at GPP | 0.943 | 0.948 | 0.938 | 0.964 | 0.952 | 0.930 | 0.922 |
| pfet_vov_peak, XPP (mV) | 539.7 | 333.2 | 712.1 | 183.1 | 531.5 | 480.0 | 871.4 |
| vox, GNN on the restart (V) | 1.521 | 1.600 | 1.453 | 1.504 | 1.347 | 1.636 | 1.477 |
| drift of GNN's average (mV) | 0.222 | 0.185 | 0.309 | 0.198 | 0.529 | 0.170 | 0.248 |
| drift of the IF common mode (mV) | 0.005 | 0.082 | -0.100 | 0.103 | 0.008 | 0.019 | -0.269 |
| conversion gain (dB) | -0.60 | -2.17 | -0.74 | -2.94 | -1.06 | -0.63 | -1.12 |
| both drivers (mA) | 2.28 | 2.21 | 2.34 | 1.88 | 1.97 | 2.52 | 2.71 |

The pfet gates' duty reaches 53.71 % at ss -40 C, 0.71 points over the limit,
and the nfet gates fall to 47.23 % at ss 85 C, 0.23 points inside it. The
pfet gates spread over 6.44 points from ss 85 C to ss -40 C, against 4.50 on
the schematic, so no change of the drivers' centre alone brings both corners
inside the 6-point window. The spread most likely comes from the first stage
of the pfet-gate branch, an inverter whose balance of pull-up and pull-down
moves with temperature, with the extracted wiring on P1 and OP slowing the
edges that turn this into duty. No run separates the stages. vox, pfet_vov_peak and the settle rule keep their
margins, and vox falls because the extracted gate wiring lowers k at the nfet
gates. The drivers draw about 0.5 mA more than on the schematic.

## 12. Margins

The rows of the specification that this study reads are listed below with
their worst figure on the schematic and its margin.

| row | limit | worst | where | margin | run |
|---|---|---|---|---|---|
| lo_duty | 47 to 53 % | 52.57 % | ss -40 C, GPP | 0.43 points | A |
| lo_duty with quartered final stages, must fail | under 47 % | 46.32 % (the corner's least gate) | tt -40 C | fails at every corner, 0.68 points under | B |
| vox_max, quad, restart | 1.95 V | 1.779 V | ss -40 C, GNN | 171 mV | A |
| oxide voltage, transmission gates, restart | 1.95 V | 1.334 V | ff -40 C, xda XTP | 616 mV | A |
| vox_max, quad, enable edge | 1.95 V | 1.319 V | ss -40 C, GNN | 631 mV | C |
| oxide voltage, transmission gates, enable edge | 1.95 V | 1.309 V | tt -40 C, xda XTN | 641 mV | C |
| pfet_vov_peak, 50 % LO duty | at least 150 mV | 207.3 mV | ss -40 C, XPN | 57.3 mV | A |
| pfet_vov_peak, shared 47 % LO duty | at least 150 mV | 150.4 mV | ss -40 C, XPN | 0.4 mV | E |
| settle, restart | 1 mV | -0.483 mV | ff 85 C, IF common mode | 0.517 mV | A |
| lo_duty, rp_lodrv and rp_quad extracted | 47 to 53 % | 53.71 % | ss -40 C, GPP | 0.71 points over | H |
| 1 mV rule read after the enable edge (no row) | 1 mV | 2.633 mV | ss -40 C, GNN | 1.633 mV over | C |
| cg_off, EN low | at most -40 dB | -85.1 dB | ff 85 C | 45.1 dB | G |
| cg_off, EN low, 1.8 V supply at 0 V | at most -40 dB | -85.1 dB | ff 85 C | 45.1 dB | G |

lo_duty on the full drivers and pfet_vov_peak at a shared 47 % duty have the
least margin on the schematic, both at ss -40 C, and with the drivers and the
quad extracted lo_duty fails there (section 11). The settle rule holds after
the restart.
After the enable edge, which no settle rule reads, the nfet gates' averages
need up to 7.14 us (GNP, ss -40 C) to come within 1 mV of their final value.

## 13. Not run

The following were not run, and no figure above stands for them.

- The block's extracted layout. Only section 11 uses extracted cells, and
  every other figure is from the schematic.
- Mismatch. No Monte Carlo sample was run. lo_duty and pfet_vov_peak at
  ss -40 C have the least margin for it.
- The restart from the other standing phase (LOP low, LON high), which by the
  circuit's symmetry should move the 1.779 V of section 5.1 from GNN to GNP. The
  enable edge was run at one LO phase only.
- The disable edge. EN and ENB fall and rise over several ns (section 8), and
  their oxide voltages and the gates' rest were not read through it.
- Other LO duties than 50 % and a shared 47 %, a duty error between LOP and
  LON, another place of the 47 % gap, and LO edges other than 20 ps. The
  47 % row passes by 0.4 mV at ss -40 C (section 7.2), so these matter.
- VDDA or 1.8 V away from their nominal levels.
- The enable settling to 1 mV at reltol 1e-5 beyond the first 400 ns. Run D
  reads it at 1e-4, and section 6.3 gives its error against run C.
