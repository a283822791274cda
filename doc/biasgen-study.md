<!-- -------------------------------------------------------------------------
     biasgen-study.md: rp_biasgen topology and sizing on the schematic
     ------------------------------------------------------------------------- -->

# Bias generator study

rp_biasgen (cells/rp_biasgen.spice) makes VN, VP and VCM for the switch quad
from the 10 uA reference. VN sits one lifted nfet_01v8_lvt VGS above VCM, so
that a quad nfet_01v8 at L 0.15 um, body on VCM, is held 31 to 61 mV below its
threshold over the seven corners (section 4). VCM is held by an nfet_03v3_nvt
flipped voltage follower fast enough to settle the charge of an LO restart
within 35 ns, and VP is held at VSSA through about 130 ohm. Every figure here
is from the schematic. The layout follows in its own issue.

## 1. Runs

Every figure comes from one of the runs below, made from the repository root
at the commit given, with ngspice 45, the combined sky130 models and
`ngbehavior=hsa`, one thread per run. The study decks are in doc/studies/ and
take the corner's resistor and capacitor models (high at ss, low at ff) as
signoff does. Each transient in them is bounded by a count of time points
(ngspice's `stop after`), and `run.sh` fails a run that reaches its count or
otherwise stops short of its stop time.

| run | command | commit |
|---|---|---|
| A | `make presim` (signoff sim of biasop and noise, seven corners) | 1d9f02b |
| B | `signoff sim signoff/rajprim.toml biasop --schematic --samples 40 --corner C --out build/study/mc40_C` for C = tt, ss_cold, ff_hot | 1d9f02b |
| C | `doc/studies/run.sh b1` (branch currents, levels, headroom, loop conductances, sink sweep) | 1d9f02b |
| D | `doc/studies/run.sh b2` (VN noise by source) | 1d9f02b |
| E | `doc/studies/run.sh b3 tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot` (start-up) | 1d9f02b |
| F | `doc/studies/run.sh b5` and `doc/studies/run.sh b6` (the two rejected topologies) | fec8eab |
| G | `doc/studies/run.sh b4` (VCM load step) | 1d9f02b |
| H | `doc/studies/run.sh b7` (VN decoupling and time constant) | 1d9f02b |
| I | `doc/studies/run.sh b8` (LO restart, three duties) | 51ff04c |
| J | `doc/studies/run.sh b9` (enable edge) | 1d9f02b |
| K | `doc/studies/run.sh b10` (restart against an ideal VCM behind an impedance) | 1d9f02b |
| L | runs I and J with cells/rp_biasgen.spice of 991ab19, the cell before the revision for the LO path | e14984a |
| M | `RP_STUDY_OPTIONS="reltol=1e-3" doc/studies/run.sh b8 ff_hot`, again with `"reltol=1e-3 method=gear"` and with `"method=gear"` | 51ff04c |

Runs C to K cover the seven corners unless the command names them. In every
run IREF comes from the fixture's pfet_01v8 mirror (W 32 um, L 1 um) with an
ideal 10 uA on its diode side. The mirror delivers 9.48 to 9.59 uA into the
IREF pin (run C), because its output runs at a smaller VSD than its diode.

## 2. Circuit

The reference current enters at IREF, which is also node X. It flows through
an nfet_01v8_lvt device (W 16 um in 4 fingers, L 0.5 um) whose gate is tapped
from a divider R1:R2 between X and VCM. This VGS multiplier sets
V(X) - V(VCM) = VGS x (1 + R1/R2). R1 and R2 are 4 and 11 units of one
res_high_po_0p35 resistor (L 20 um), so the lift of 36 % of VGS does not move
with the resistor corner. The device's isolated p-well is tied to VCM, as the
quad's nfets are. VN is X through a res_high_po filter, which carries no DC
current, into MOS decoupling to VSSA. At tt the filter is 104.3 kohm and the
decoupling 12.2 pF at VN's level (section 6).

VCM is held by a flipped voltage follower. The nvt follower (W 40 um in 8
fingers, L 0.9 um) takes its gate from CMR and runs at the current of a 1:5
pfet_01v8_lvt copy (W 40 um in 20 fingers, L 4 um) of the reference diode. Its
drain D1 drives the gate of an nfet_01v8 sink (W 16 um in 4 fingers,
L 0.5 um) on VCM, which absorbs the reference current and the follower's own,
whatever their sum. The loop has no Miller capacitor. A 4 pF MIM capacitor
decouples VCM to VSSA and sets the loop's output pole, and a 2 pF MIM
capacitor decouples CMR. The runs of this study used single plates of 44.4 and
31.4 um on a side; the layout draws them as four and two units of 22.2 um,
because the kit's MIM is at most 30 um on a side. Their longer perimeter adds
about 1 % to each capacitor. CMR is half of VDDA
minus the VSG of the pfet_01v8_lvt reference diode (W 8 um in 4 fingers,
L 4 um), from a divider of 15 plus 15 resistor units. Both the follower's VGS
and the diode's VSG are largest at ss -40 C, so VCM is lowest where the
multiplier needs most headroom.

VP is the drain of an nfet_01v8 (W 10 um in 2 fingers, L 0.15 um) whose gate
is on VDDA and whose source is on VSSA. It is a switch in triode that holds VP
at VSSA through 96 to 166 ohm (section 10).

The subcircuit's ports are listed in the following table.

| port | meaning |
|---|---|
| VDDA, VSSA | 1.2 V supply and ground |
| IREF | 10 uA reference input, the multiplier's top node X |
| VN | nfet gate bias, filtered and decoupled |
| VP | pfet gate bias, held at VSSA |
| VCM | buffered common-mode level for the quad's IF nodes and wells, decoupled |

## 3. Topologies tried

Two other topologies were simulated before this one (run F).

A lvt diode lifted by a series res_high_po resistor was the plan's first
choice. With a W 32 um diode and a 19 kohm lift the overdrive runs from
-99.3 mV (ff -40 C) to -19.9 mV (ss 85 C), a 79 mV spread. The lift scales
with the resistor corner, which is high at ss and low at ff, where the diode's
own error already has the same sign. Without a lift, a W 4 um diode gives
-162.8 to -109.2 mV.

The same VGS multiplier with a conventional follower was tried next. Its sink
was a 9:1 nfet_01v8 mirror fed from a copy of the diode current, with VCMREF
from a copied current into 160 kohm. It meets the overdrive window, but VN
noise reaches 128 to 257 uV. The sink's current noise (89 to 242 uV of it)
reaches VN through the follower's 1/gm, and the follower's current falls to
1.3 uA at ss -40 C. It also draws 15 to 23 uA and needs a start-up leak.

The flipped follower removes the sink's noise by its loop gain, needs no
matched sink ratio and has one operating state (section 7). Its first version
ran at 1.35 uA behind a 1 pF Miller capacitor and left VP on a pfet diode at
0.12 uA. Section 8 gives why both changed and what the change bought.

## 4. Overdrive

The overdrive is VN - VCM minus the threshold of a probe nfet_01v8 of the quad's
size (W 20 um in 8 fingers, L 0.15 um, body and both terminals on VCM). The
corner figures are listed below (run A, figure biasop.vov_sw_mv).

| corner | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| overdrive (mV) | -48.3 | -43.3 | -48.7 | -31.0 | -35.7 | -55.3 | -61.3 |
| VN (V) | 0.988 | 0.957 | 1.017 | 0.948 | 1.011 | 0.964 | 1.019 |
| VCM (V) | 0.302 | 0.211 | 0.378 | 0.169 | 0.338 | 0.252 | 0.416 |

The corner spread is 30.4 mV, centred on -46.2 mV. The specification's
window of -100 to 0 mV is 31.0 mV (ss -40 C) and 38.7 mV (ff 85 C) away, and
the design's aim of -85 to -15 mV keeps 16.0 and 23.7 mV. Over temperature the
multiplier tracks the switch within 5.4 mV at tt. The faster follower runs at
a larger VGS, so VCM sits 5 to 8 mV lower than in the first version, and VN
with it.

The 40 mismatch samples of run B give the overdrive below.

| corner | mean (mV) | sigma (mV) | least (mV) | greatest (mV) | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|
| tt | -47.95 | 4.08 | -55.26 | -39.51 | -60.19 | -35.72 |
| ss -40 C | -30.68 | 4.21 | -38.41 | -22.07 | -43.30 | -18.06 |
| ff 85 C | -61.01 | 3.99 | -68.08 | -52.73 | -72.98 | -49.04 |

Every sample lies inside the aim of -85 to -15 mV. The closest sample is
7.1 mV from its end at ss -40 C, and mean plus 3 sigma there is 3.1 mV inside
it.

## 5. Supply current

The supply current at ff 85 C is shared out as follows (run C). The row's
idd_ua counts the VDDA and IREF pins.

| branch | current at ff 85 C (uA) |
|---|---|
| IREF pin (multiplier device 7.37, divider 2.12) | 9.48 |
| reference diode and CMR divider | 1.34 |
| follower and its pfet copy | 6.72 |
| total, idd_ua | 17.54 |

The sink carries 16.20 uA, the reference plus the follower's current. Over
the seven corners the follower runs at 3.42 uA (ss -40 C) to 6.72 uA
(ff 85 C) and idd_ua at 13.69 to 17.54 uA (run A), under the 30 uA aimed at
and the specification's 40 uA. The first version drew 10.95 to 12.14 uA.

## 6. VN noise

VN noise is integrated from 1 kHz to 100 MHz. The noise bench gives 30.4 to
37.0 uV (run A), worst at ss 85 C. Its set-up is checked against kT/C of an
R-C (case noise-hand-ktc). The breakdown by source follows (run D). Each
entry is the rms of its devices' integrated noise at VN, and the entries add
in power to the total exactly.

| source (uV) | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| total | 34.2 | 30.4 | 36.9 | 30.5 | 37.0 | 30.5 | 36.8 |
| VN filter resistor | 17.7 | 15.6 | 19.3 | 15.7 | 19.4 | 15.5 | 19.2 |
| CMR divider | 15.8 | 14.2 | 16.9 | 14.1 | 16.9 | 14.2 | 16.8 |
| R1 | 15.3 | 13.6 | 16.5 | 13.7 | 16.6 | 13.5 | 16.3 |
| fixture mirror | 10.5 | 9.8 | 11.1 | 9.5 | 10.8 | 10.3 | 11.6 |
| reference diode | 9.3 | 8.3 | 9.9 | 8.6 | 10.3 | 8.0 | 9.5 |
| R2 | 8.3 | 7.5 | 8.9 | 7.6 | 9.0 | 7.3 | 8.6 |
| multiplier device | 7.8 | 6.5 | 8.8 | 6.3 | 8.5 | 6.7 | 9.1 |
| follower | 6.3 | 5.6 | 6.8 | 5.6 | 6.9 | 5.6 | 6.8 |
| pfet copy | 2.5 | 2.2 | 2.6 | 2.4 | 2.9 | 2.1 | 2.4 |
| sink | 1.3 | 1.1 | 1.6 | 1.0 | 1.4 | 1.2 | 1.8 |
| decoupling | 0.3 | 0.2 | 0.3 | 0.2 | 0.3 | 0.2 | 0.3 |

The worst corner meets the 45 uV aim with 8.0 uV to spare and the 60 uV row
with 23.0 uV. The first version gave 33.1 to 40.6 uV. The follower's share
fell from 11.5 to 14.4 uV to 5.6 to 6.9 uV, because its gm rose fivefold with
its current, and the CMR decoupling trims the divider's share. The VP switch
adds nothing measurable. The filter's own share is its kT/C. With the
decoupling cut the filter no longer acts, which is what the vn_decap_open
fault relies on.

The filter and the decoupling were measured at VN's own level (run H). An AC
current into VN at 10 kHz gives the decoupling's capacitance and the
resistance it discharges through, which is the filter plus the multiplier's
output at X. The time constant is measured directly, as the time a charge
step on VN takes to fall to 1/e. It agrees with the product of resistance and
capacitance within 0.1 % at every corner. The figures are listed below.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| VN (V) | 0.988 | 0.957 | 1.017 | 0.948 | 1.011 | 0.964 | 1.019 |
| decoupling at VN (pF) | 12.19 | 12.27 | 12.15 | 12.22 | 12.11 | 12.31 | 12.18 |
| filter (kohm) | 104.3 | 101.4 | 107.7 | 111.7 | 118.6 | 89.5 | 95.0 |
| drive at X (kohm) | 8.3 | 7.3 | 9.1 | 7.3 | 9.1 | 7.5 | 9.2 |
| time constant (us) | 1.37 | 1.34 | 1.42 | 1.46 | 1.55 | 1.19 | 1.27 |

The MOS capacitor gives 10.4 pF at 0.6 V (README, section 1.3). At VN's 0.95
to 1.02 V its channel is in stronger inversion and it gives 12.1 to 12.3 pF.
The filter alone with the decoupling would give 1.27 us at tt, and the drive
at X adds 8 %. The filter row of the noise table fits this capacitance.
kT/C of 12.19 pF is 18.4 uV at 27 C, and the filter is 104.3 kohm of the
112.6 kohm that VN discharges through, so its share is 18.4 uV x sqrt(0.926),
or 17.7 uV.
A step of charge on VN from the coupling capacitors decays with this time
constant (section 9).

## 7. Stability and start-up

Both supplies were ramped from 0 in 1 us (run E). After 20 us VCM, VN and VP
agree with the operating point within 0.003 mV at all seven corners, so the
generator starts by itself and has no second state.

A 1 uA step is drawn from VCM at 200 ns with 0.05, 2, 10 and 50 pF on VCM,
and then with 0.05 pF and the restart's load, the bench's 10 pF RF coupling
behind the two 1 kohm IF loads in parallel (run G). Each run lasts 6 us.
tools/settle.tcl reads VCM's waveform. The settled value is VCM at the end of
the run, and VCM has settled at the first time after which it stays within a
tenth of the step of that value. The reading fails unless VCM stays there for
the last 2 us of the run. The settled step depends on the corner alone, as
listed below.

| corner | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| settled step (mV) | 0.194 | 0.145 | 0.248 | 0.140 | 0.241 | 0.148 | 0.256 |

The first version gave 0.190 to 0.423 mV. The transient depends mostly on the
load. Each entry below is the range, or the worst value, over the seven
corners. The 4 pF inside the cell is part of every load.

| load on VCM | 0.05 pF | 2 pF | 10 pF | 50 pF | 0.05 pF and the restart's load |
|---|---|---|---|---|---|
| dip (mV) | 0.58 to 0.75 | 0.48 to 0.64 | 0.33 to 0.46 | 0.20 to 0.29 | 0.33 to 0.42 |
| overshoot past the settled value, worst (mV) | 0.31 | 0.23 | 0.10 | 0.002 | 0.013 |
| settling time after the step, worst (ns) | 128 | 129 | 125 | 120 | 103 |

The largest overshoot is 0.31 mV (ss -40 C, 0.05 pF), less than half the dip,
and every load settles within 0.13 us, against 2.08 us for the first version
at 50 pF. The loop's output pole is set by the decoupling inside the cell, so
no load the quad presents moves it far. The restart's load damps it further.

The settled step is VCM's output resistance times 1 uA. The follower's gate is
held and the pfet copy fixes its drain current, so D1 moves
(gm_f + gmb_f + gds_f) / (gds_f + gds_copy) times as far as VCM, and the sink
turns that into current. The output resistance is then

    Rout = (gds_f + gds_copy) / (gm_sink x (gm_f + gmb_f + gds_f))

At ss -40 C the operating point gives gm_f 99.86 uS, gmb_f 17.39 uS,
gds_f 4.548 uS, gds_copy 0.225 uS and gm_sink 289.4 uS (run C), so Rout is
135.4 ohm. The simulated 0.140 mV per uA is 1.035 times that, and the ratio
is 1.03 to 1.04 at the other corners. The case biasgen-hand-rout holds the
settled step of every load at ss -40 C, the restart's load included, within
20 % of the hand value.

## 8. LO restart

### 8.1 The restart deck

Run I starts the LO on the quad with the generator's own VN, VP and VCM. The
deck (b8_restart.sp) takes the fixture's RF drive through the bench's 10 pF
and 1 kohm IF loads, ideal LO squares through 60 ohm with 20 ps edges, the
quad's sizes (nfet_01v8 W 20 L 0.15, pfet_01v8_lvt W 40 L 0.35, bodies and
wells on VCM), Cc 1.5 pF and Rb 2 kohm at the pfet gates and Cc 0.5 pF and
Rb 6 kohm at the nfet gates. The operating point has LOP high and LON low, and
the LO starts at t = 0. Each figure is the mean over the window's last tenth
(125 to 135 ns) minus that over its first tenth (35 to 45 ns), as the block's
settle check reads it. The run is repeated with both phases at a shared duty
of 48 % and 52 %.

The IF common mode moves as follows across the window (run I, figure
d_ifcm_mv).

| duty | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| 50 % | -0.116 | 0.010 | -0.342 | 0.071 | -0.117 | -0.067 | -0.690 |
| 48 % | -0.026 | 0.097 | -0.256 | -0.049 | -0.035 | 0.029 | -0.591 |
| 52 % | -0.148 | 0.072 | -0.397 | 0.162 | -0.179 | -0.050 | -0.687 |

Every run stays within 1 mV. The worst is -0.690 mV at ff 85 C, of which
-0.34 mV remains with an ideal VCM (section 8.3). The other settle figures are
smaller. The largest movement of each over the 21 runs is listed below.

| node | largest movement (mV) | where |
|---|---|---|
| VCM | 0.227 | ss -40 C, 50 % |
| VP | 0.003 | ff 85 C |
| VN | 0.147 | ff -40 C, 48 % |
| pfet gate averages | 0.047 | ff 85 C, 50 % and 52 % |
| nfet gate averages | 0.158 | ff -40 C, 48 % |

At a shared 48 % or 52 % duty the nfet gates' averages step by the duty's
share of Cc times the swing, which puts about 24 fC on VN. VN then moves with
its 1.37 us time constant, 0.12 to 0.15 mV across the window. VCM is kicked by
up to 23.2 mV at the restart (ff 85 C, 48 %).

The two tenths are also read from the waveforms by tools/settle.tcl (a
time-weighted mean over each tenth, figures tcl_d_ifcm_mv and tcl_d_vcm_mv at
50 %). The readings agree with ngspice's within 0.4 uV at every corner (run I). The
difference comes from ngspice's `meas avg`, which starts the last tenth at the
sample after 125 ns. The case biasgen-restart-drift repeats this comparison
and the 1 mV rule at ff 85 C.

### 8.2 Against the first version

Run L repeats the restart on the cell before the revision. The figures are
listed below (mV, across the window).

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| IF common mode, 50 % | -14.68 | 1.50 | -28.87 | 12.29 | -21.15 | -5.45 | -31.36 |
| IF common mode, 48 % | -9.74 | 7.81 | -24.74 | stalled | -17.20 | 0.32 | -27.45 |
| IF common mode, 52 % | -8.29 | 7.24 | -22.94 | not run | -14.79 | -0.90 | -26.09 |
| VCM, 50 % | -12.37 | 1.35 | -25.01 | 10.99 | -18.95 | -3.67 | -25.66 |
| pfet gate average, 50 % | -2.99 | -1.24 | -3.72 | 0.23 | -3.17 | -2.50 | -3.84 |
| pfet gate average, 48 % | 5.26 | 7.64 | 3.97 | stalled | 4.53 | 6.38 | 3.69 |
| pfet gate average, 52 % | -8.90 | -7.47 | -9.45 | not run | -8.75 | -8.99 | -9.57 |
| VN, 50 % | -0.26 | 0.04 | -0.35 | 0.19 | -0.17 | -0.23 | -0.56 |
| largest VCM kick | 179 | 203 | 168 | 86 (50 % only) | 170 | 193 | 167 |

The pfet gate figure is the larger of the two gates. At ss -40 C the 48 % run
of the first version stalled at 2.3 ns, with ngspice's time step collapsing
while VCM swung below VSSA, and it was stopped after 45 minutes, so its 52 %
run was not reached. Every run of the first version fails the settle check:
the IF common mode moves by up to 31.4 mV, and where it stays within 1 mV
(ff -40 C at 48 % and 52 %) the pfet gates' averages move by 6.4 and 9.0 mV.
The follower sourced at most the reference plus 1.35 uA, and its D1 slewed at
1.35 uA into the 1 pF Miller capacitor. VP floated on its diode at 48 to
69 kohm, so the pfet gates' averages moved with every duty error.

### 8.3 Choice of the VCM driver

Run K gives the output impedance that the driver may have. It drives the
quad's VCM from an ideal copy of the generator's VCM through a resistance or
an inductance, at 50 % duty. The IF common mode moves as follows (mV).

| impedance | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| 0 (ideal) | -0.098 | 0.017 | -0.217 | 0.120 | -0.129 | -0.056 | -0.339 |
| 50 ohm | -0.136 | 0.025 | -0.297 | 0.158 | -0.177 | -0.077 | -0.458 |
| 100 ohm | -0.180 | 0.034 | -0.394 | 0.202 | -0.235 | -0.102 | -0.602 |
| 200 ohm | -0.297 | 0.055 | -0.640 | 0.313 | -0.384 | -0.169 | -0.965 |
| 400 ohm | -0.641 | 0.106 | -1.351 | 0.607 | -0.820 | -0.370 | -1.986 |
| 0.3 uH | -0.076 | 0.015 | -0.168 | 0.096 | -0.101 | -0.043 | -0.258 |
| 1 uH | -0.031 | 0.005 | -0.070 | 0.051 | -0.043 | -0.018 | -0.112 |
| 3 uH | -0.078 | -0.010 | -0.089 | -0.017 | -0.071 | -0.062 | -0.024 |

A resistance of 200 ohm keeps the IF common mode within 1 mV at every
corner, only just at ff 85 C, and 400 ohm does not. A series inductance of up
to 3 uH costs nothing. Even an ideal VCM leaves the RF node's own shift, which
drains through the IF loads, so ff 85 C keeps 0.34 mV of every driver's
figure. The revised driver's 256 ohm at DC reads better than the 200 ohm
resistor (0.69 mV), because the 4 pF inside the cell lowers its impedance at
the restart's frequencies.

A flipped follower's output is inductive. At the frequencies of the restart
its impedance rises with the capacitance at D1 as s C_D1 / (gm_f x gm_sink),
and a large signal slews D1 at the follower's current into that capacitance.
The first version had 1 pF there and 1.35 uA to charge it. A class-AB output
was considered. It would need a level shift from D1 to a pfet's gate that
holds over corners, which at 1.2 V takes a capacitive coupling with its own
bias resistor and start-up state. A faster loop with local decoupling was
chosen instead. Each step below was tried on the schematic in exploratory runs
that are not kept, and the figures of the result are those of runs G and I:

- The Miller capacitor is removed, the sink is shortened to L 0.5 um so that
  its gate loads D1 less, and the follower runs at 3.4 to 6.7 uA. Rout falls
  to 140 to 256 ohm at DC (section 7).
- 4 pF on VCM takes the quad's LO-rate charge. The quad's wells and bodies
  carry the LO through their gate capacitance, and at a shared duty error
  both phases push VCM the same way. A class-A follower rectifies that ripple
  and shifts its own level. With the decoupling the restart kicks VCM by
  at most 23.2 mV (run I), against 86 to 203 mV before (run L).
- 2 pF on CMR holds the follower's gate. CMR is a 157 kohm node, and without
  the capacitor the follower's gate capacitance couples each VCM kick onto
  it, which then decays over some tens of ns and drags VCM along in the
  window.

The sink sinks any current that D1 calls for. It sources the reference and
the follower's current when it turns off, 13 to 16 uA, and the decoupling
supplies the restart's peaks beyond that. The driver costs 3.4 to 6.7 uA of
follower current and 6 pF of MIM capacitance (2,960 um2, which can sit above
the VN decoupling).

Balancing the quad's nfet and pfet charge, so that the RF node's DC level
moves less at a restart, is left to the quad's own design. It would lower the
0.34 mV floor, which no driver can remove.

### 8.4 Integration accuracy

The restart deck sets reltol to 1e-5. Run M repeats run I at ff 85 C with
ngspice's default of 1e-3, with the trapezoidal and with the gear method. At
48 % duty VN then moves 1.691 and 1.512 mV across the window, and the nfet
gates 1.735 and 1.547 mV, which would fail the settle check. At 1e-5 both
methods give 0.133 mV for VN. The IF common mode moves 0.545 to 0.593 mV
either way. The difference is numerical, since it moves with the tolerance and
the method, and VN's 12 pF accumulates what the gate resistors carry into it. The
block's transient bench will need the same care, because its settle check
reads VN and the gate averages to 1 mV.

## 9. Enable edge

Run J steps the LO drivers' averages as the enable edge does. EN low rests
the nfet-gate drivers high and the pfet-gate drivers low, so at the edge
both nfet-gate averages fall 0.6 V and both pfet-gate averages rise 0.6 V,
through the same Cc and Rb onto the quad's switches. Each node's settling time
is the time after the edge until it stays within 1 mV of its final value,
read by tools/settle.tcl. The gates are driven by their averages, so each
gate's voltage is its average. The figures are listed below (run J).

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| VN settles (us) | 5.61 | 5.45 | 5.78 | 5.90 | 6.23 | 4.91 | 5.22 |
| nfet gates settle (us) | 5.61 | 5.46 | 5.78 | 5.90 | 6.23 | 4.91 | 5.22 |
| VP settles (ns) | 15 | 14 | 16 | 14 | 16 | 13 | 16 |
| pfet gates settle (ns) | 22 | 21 | 23 | 22 | 23 | 21 | 23 |
| VCM settles (ns) | 16 | 17 | 10 | 19 | 12 | 14 | 9 |
| VN dip (mV) | -44.9 | -44.6 | -45.1 | -44.8 | -45.2 | -44.4 | -44.9 |
| VP peak (mV) | 73.4 | 58.9 | 82.0 | 72.1 | 91.4 | 54.5 | 84.8 |
| VCM peak (mV) | 5.8 | 6.6 | 5.6 | 6.6 | 5.1 | 6.6 | 6.9 |

Before the revision (run L) VP jumped 567 to 577 mV and took 2.55 to
2.89 us to settle, and so did the pfet gates. VCM jumped 129 to 142 mV and
took 100 to 172 ns. VN is unchanged. Both nfet gates take 0.5 pF times 0.6 V
from VN in the same direction, and VN returns with its 1.37 us time constant,
so every nfet gate's average needs 4.9 to 6.2 us. VN's network is sized for
noise (section 6). Opposite rest states of the two nfet-gate drivers would
cancel the charge at VN, at the cost of moving one gate towards its oxide
limit on the first edge, and that is a choice for the drivers.

## 10. VP and the pfets

VP tracks VSSA and nothing else. pfet_vov_peak needs the pfet gates'
average as low as the rail allows, since the row at ss -40 C is about
0.6 k - 0.372 V with a resistive restore. A VP that followed the pfet's
threshold would have to go below VSSA at cold and slow corners, which it
cannot, and at hot corners it would have to rise, which costs the same row
nothing but needs a second loop. The switch holds VP at VSSA with a resistance
at 1 kHz of 95.5 to 166.1 ohm over the seven corners (run I, figure
r_vp_ohm). Through the restart the largest excursion of VP divided by the
largest current the two pfet-gate resistors carry into it gives 93 to
174 ohm (figure r_vp_restart_ohm), so the switch stays in triode. The first
version's VP was 48 to 69 kohm at 1 kHz (run L).

The probe pfet_01v8_lvt of the quad's size (W 40 um, L 0.35 um, n-well on
VCM) then sees VCM - VP against its threshold as follows (run A, figure
biasop.vov_psw_mv).

| corner | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| abs(vth) (mV) | 293 | 436 | 168 | 546 | 278 | 325 | 58 |
| VCM - VP - abs(vth) (mV) | 9.9 | -224.8 | 210.1 | -377.3 | 60.4 | -73.2 | 358.0 |

VP cannot go below the rail, so at tt and at 85 C the pfets are already on at
rest, fully so at ff 85 C, where the device's threshold is 58 mV. At -40 C they
need the LO swing below VSSA to conduct. The pfet_vov_peak row is judged on the
block. The conversion-gain study of the quad has to carry the pfets' rest
conduction at hot corners.

## 11. Headroom at ss -40 C

Every current source keeps the headroom below at ss -40 C, as VDS minus vdsat
(run C). The IREF row itself is worst at ff 85 C with 180.9 mV.

| source | headroom at ss -40 C (mV) |
|---|---|
| fixture mirror output (VSD - vdsat) | 162.3 |
| IREF pin, V(VDDA) - V(IREF) | 251.9 |
| multiplier device | 734.0 |
| pfet copy into the follower | 393.8 |
| nvt follower | 498.3 |
| sink | 112.8 |
| VP switch | -196.1, in triode by design |

The overdrive and IREF headroom no longer bind at the same corner (design
review T3). At ss -40 C the overdrive is -31.0 mV and the IREF pin has
251.9 mV, because VCM falls to 0.169 V there. The sink, at 112.8 mV, is then
the closest source to its edge.

The sink's figure is checked by a second simulation in run C (figure
hr_sink_sweep_mv). A copy of the sink at the sink's VGS has its drain swept
down from V(VCM), and its headroom is how far VDS falls before the current is
10 % below its value at V(VCM). The copy carries the sink's current within
0.01 %. The sweep gives 95.1 mV at ss -40 C, 0.84 times VDS minus vdsat, and
0.84 to 0.90 times it over the seven corners. The case biasgen-hand-headroom
holds the two within 20 % at ss -40 C.
