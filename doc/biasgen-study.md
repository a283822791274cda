<!-- -------------------------------------------------------------------------
     biasgen-study.md: rp_biasgen topology and sizing on the schematic
     ------------------------------------------------------------------------- -->

# Bias generator study

rp_biasgen (cells/rp_biasgen.spice) makes VN, VP and VCM for the switch quad
from the 10 uA reference. VN sits one lifted nfet_01v8_lvt VGS above VCM, so
that a quad nfet_01v8 at L 0.15 um, body on VCM, is held about 50 mV below its
threshold at every corner. VCM is buffered by an nfet_03v3_nvt follower and VP
sits at the rail below a pfet_01v8_lvt diode. Every figure here is from the
schematic. The layout follows in its own issue.

## 1. Runs

Every figure comes from one of the runs below, made from the repository root
at the commit given, with ngspice 45, the combined sky130 models and
`ngbehavior=hsa`, one thread per run. The study decks are in doc/studies/ and
take the corner's resistor and capacitor models (high at ss, low at ff) as
signoff does.

| run | command | commit |
|---|---|---|
| A | `make presim` (signoff sim of biasop and noise, seven corners) | fec8eab |
| B | `signoff sim signoff/rajprim.toml biasop --schematic --samples 40 --corner tt --out build/study/mc40` | fec8eab |
| C | `doc/studies/run.sh b1` (branch currents, levels, headroom, loop conductances, sink sweep, seven corners) | 78e89cb |
| D | `doc/studies/run.sh b2` (VN noise by source, seven corners) | fec8eab |
| E | `doc/studies/run.sh b3` (start-up) | fec8eab |
| F | `doc/studies/run.sh b5` and `doc/studies/run.sh b6` (the two rejected topologies) | fec8eab |
| G | `doc/studies/run.sh b4` (VCM load step, seven corners) | 78e89cb |
| H | `doc/studies/run.sh b7` (VN decoupling and time constant, seven corners) | 78e89cb |

Run C gave the same figures at fec8eab, before the loop conductances and the
sink sweep were added to its deck.

In every run IREF comes from the fixture's pfet_01v8 mirror (W 32 um, L 1 um)
with an ideal 10 uA on its diode side. The mirror delivers 9.46 to 9.58 uA
into the IREF pin (run C), because its output runs at a smaller VSD than its
diode.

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

VCM is held by a flipped voltage follower. The nvt follower (W 10 um, L 0.9 um)
takes its gate from CMR and runs at the current of a pfet_01v8_lvt copy. Its
drain drives the gate of an nfet_01v8 sink (W 16 um, L 1 um) on VCM, which
absorbs the reference current and the follower's own, whatever their sum. A
1 pF MIM capacitor from the sink's gate to VCM stabilises the loop. CMR is half
of VDDA minus the VSG of the pfet_01v8_lvt reference diode (W 8 um in 4 fingers, L 4 um),
from a divider of 15 plus 15 resistor units. Both the follower's VGS and the
diode's VSG are largest at ss -40 C, so VCM is lowest where the multiplier
needs most headroom.

VP is the drain of a pfet_01v8_lvt diode (W 2 um, L 8 um, n-well on VCM) with
a small nfet_01v8 pull-down. The diode is long and narrow, so its VSG nearly
reaches VCM and VP stays within 8.3 mV of VSSA at every corner (run A).

The subcircuit's ports are listed in the following table.

| port | meaning |
|---|---|
| VDDA, VSSA | 1.2 V supply and ground |
| IREF | 10 uA reference input, the multiplier's top node X |
| VN | nfet gate bias, filtered and decoupled |
| VP | pfet gate bias |
| VCM | buffered common-mode level for the quad's IF nodes and wells |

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
matched sink ratio and has one operating state (section 7).

## 4. Overdrive

The overdrive is VN - VCM minus the threshold of a probe nfet_01v8 of the quad's
size (W 20 um in 8 fingers, L 0.15 um, body and both terminals on VCM). The
corner figures are listed below (run A, figure biasop.vov_sw_mv).

| corner | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| overdrive (mV) | -48.4 | -43.3 | -49.0 | -31.0 | -35.9 | -55.3 | -61.6 |
| VN (V) | 0.995 | 0.962 | 1.024 | 0.953 | 1.017 | 0.969 | 1.026 |
| VCM (V) | 0.309 | 0.217 | 0.386 | 0.174 | 0.345 | 0.258 | 0.423 |

The corner spread is 30.6 mV, centred on -46.3 mV. The window's ends are
31.0 mV (ss -40 C) and 38.4 mV (ff 85 C) away. Over temperature the
multiplier tracks the switch within 5.6 mV at tt.

Over 40 mismatch samples at tt (run B) the overdrive has a mean of -48.9 mV
and a sigma of 4.71 mV, from -56.8 to -41.2 mV. Mean plus and minus 3 sigma is
-63.0 to -34.8 mV. Adding 3 sigma to the corner extremes, as an estimate, gives
-16.9 mV at ss -40 C and -75.7 mV at ff 85 C, so both ends keep at least
15 mV. The samples ran at tt only, so this combination is not a simulation.

## 5. Supply current

The supply current at ff 85 C is shared out as follows (run C). The row's
idd_ua counts the VDDA and IREF pins.

| branch | current at ff 85 C (uA) |
|---|---|
| IREF pin (multiplier device 7.34, divider 2.12) | 9.46 |
| reference diode and CMR divider | 1.34 |
| follower and its pfet copy | 1.35 |
| total, idd_ua | 12.14 |

The VP branch takes 0.12 uA of the follower's current from VCM. The sink
carries 10.68 uA, the reference plus the rest of the follower's current. Over the seven corners idd_ua runs from 10.95 to 12.14 uA (run A),
well under the 32 uA planned for 20 % margin to the specification's 40 uA.

## 6. VN noise

VN noise is integrated from 1 kHz to 100 MHz. The noise bench gives 33.1 to
40.6 uV (run A), worst at ss 85 C. Its set-up is checked against kT/C of an
R-C (case noise-hand-ktc). The breakdown by source follows (run D). Each
entry is the rms of its devices' integrated noise at VN, and the entries add
in power to the total exactly.

| source (uV) | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| total | 37.4 | 33.3 | 40.2 | 33.5 | 40.6 | 33.1 | 39.8 |
| VN filter resistor | 17.7 | 15.6 | 19.3 | 15.7 | 19.4 | 15.5 | 19.2 |
| CMR divider | 17.6 | 15.7 | 18.6 | 15.8 | 18.9 | 15.6 | 18.4 |
| R1 | 15.3 | 13.6 | 16.3 | 13.6 | 16.5 | 13.5 | 16.2 |
| follower | 13.1 | 11.5 | 14.1 | 11.6 | 14.4 | 11.5 | 13.9 |
| fixture mirror | 10.6 | 9.9 | 11.2 | 9.6 | 10.9 | 10.4 | 11.7 |
| reference diode | 10.0 | 8.9 | 10.7 | 9.3 | 11.2 | 8.6 | 10.2 |
| R2 | 8.3 | 7.4 | 8.8 | 7.6 | 9.0 | 7.3 | 8.5 |
| multiplier device | 7.7 | 6.4 | 8.7 | 6.3 | 8.5 | 6.7 | 9.1 |
| pfet copy | 5.4 | 4.8 | 5.8 | 5.2 | 6.2 | 4.5 | 5.3 |
| sink | 1.5 | 1.2 | 1.7 | 1.3 | 1.7 | 1.3 | 1.8 |
| decoupling, VP branch | 0.3 | 0.2 | 0.3 | 0.2 | 0.3 | 0.2 | 0.3 |

The worst corner meets the 45 uV aim with 4.4 uV to spare and the 60 uV row
with 19.4 uV. The filter's own share is its kT/C. With the decoupling cut the
filter no longer acts, which is what the vn_decap_open fault relies on.

The filter and the decoupling were measured at VN's own level (run H). An AC
current into VN at 10 kHz gives the decoupling's capacitance and the
resistance it discharges through, which is the filter plus the multiplier's
output at X. The time constant is measured directly, as the time a charge
step on VN takes to fall to 1/e. It agrees with the product of resistance and
capacitance within 0.2 % at every corner. The figures are listed below.

| figure | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| VN (V) | 0.995 | 0.962 | 1.024 | 0.953 | 1.017 | 0.969 | 1.026 |
| decoupling at VN (pF) | 12.19 | 12.26 | 12.14 | 12.22 | 12.10 | 12.30 | 12.17 |
| filter (kohm) | 104.3 | 101.4 | 107.7 | 111.7 | 118.6 | 89.5 | 95.0 |
| drive at X (kohm) | 8.3 | 7.4 | 9.2 | 7.3 | 9.1 | 7.5 | 9.3 |
| time constant (us) | 1.37 | 1.34 | 1.42 | 1.46 | 1.55 | 1.20 | 1.27 |

The MOS capacitor gives 10.4 pF at 0.6 V (README, section 1.3). At VN's 0.95
to 1.03 V its channel is in stronger inversion and it gives 12.1 to 12.3 pF.
The filter alone with the decoupling would give 1.27 us at tt, and the drive
at X adds 8 %. The filter row of the noise table fits this capacitance.
kT/C of 12.19 pF is 18.4 uV at 27 C, and the filter is 104.3 kohm of the
112.6 kohm that VN discharges through, so its share is 18.4 uV x sqrt(0.926),
or 17.7 uV.
A step of charge on VN from the coupling capacitors decays with this time
constant, which the block's settle check will see.

## 7. Stability and start-up

Both supplies were ramped from 0 in 1 us (run E). After 20 us VCM and VN
agree with the operating point within 0.001 mV at ss -40 C, tt and ff 85 C, so
the generator starts by itself and has no second state.

A 1 uA step is drawn from VCM at 200 ns with 0.05, 2, 10 and 50 pF on VCM, and
each run lasts 6 us (run G). tools/settle.tcl reads VCM's waveform. The
settled value is VCM at the end of the run, and VCM has settled at the first
time after which it stays within a tenth of the step of that value. The
reading fails unless VCM stays there for the last 2 us of the run. The
settled step depends on the corner alone, as listed below.

| corner | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| settled step (mV) | 0.286 | 0.206 | 0.378 | 0.190 | 0.347 | 0.223 | 0.423 |

The transient depends mostly on the load. Each entry below is the range, or
the worst value, over the seven corners.

| load on VCM (pF) | 0.05 | 2 | 10 | 50 |
|---|---|---|---|---|
| dip (mV) | 4.34 to 5.62 | 3.36 to 4.58 | 2.28 to 3.26 | 1.31 to 1.96 |
| overshoot past the settled value, worst (mV) | 0.001 | 0.18 | 0.68 | 0.70 |
| settling time after the step, worst (us) | 0.25 | 0.19 | 0.60 | 2.08 |

The largest overshoot is 0.70 mV (ss 85 C, 50 pF) and the longest settling
time 2.08 us (ss -40 C, 50 pF), so the loop rings little with any load the
quad presents.

The settled step is VCM's output resistance times 1 uA. The follower's gate
is held and the pfet copy fixes its drain current, so D1 moves
(gm_f + gmb_f + gds_f) / (gds_f + gds_copy) times as far as VCM, and the sink
turns that into current. The output resistance is then

    Rout = (gds_f + gds_copy) / (gm_sink x (gm_f + gmb_f + gds_f))

At ss -40 C the operating point gives gm_f 20.43 uS, gmb_f 3.55 uS,
gds_f 0.932 uS, gds_copy 0.044 uS and gm_sink 215.6 uS (run C), so Rout is
181.6 ohm. The simulated 0.190 mV per uA is 1.044 times that, and the ratio
is 1.043 to 1.045 at all seven corners. The case biasgen-hand-rout holds the
settled step of every load at ss -40 C within 20 % of the hand value.

## 8. VP and the pfets

VP rests between 0.01 uV and 8.3 mV above VSSA (run A). The probe
pfet_01v8_lvt of the quad's size (W 40 um, L 0.35 um, n-well on VCM) then sees
VCM - VP against its threshold as follows (run A, figure biasop.vov_psw_mv).

| corner | tt | tt -40 C | tt 85 C | ss -40 C | ss 85 C | ff -40 C | ff 85 C |
|---|---|---|---|---|---|---|---|
| abs(vth) (mV) | 293 | 436 | 168 | 546 | 278 | 325 | 58 |
| VCM - VP - abs(vth) (mV) | 16.2 | -219.5 | 215.2 | -372.4 | 67.2 | -67.6 | 357.2 |

VP cannot go below the rail, so at tt and at 85 C the pfets are already on at
rest, fully so at ff 85 C, where the device's threshold is 58 mV. At -40 C they
need the LO swing below VSSA to conduct. The pfet_vov_peak row is judged on the
block. The conversion-gain study of the quad has to carry the pfets' rest
conduction at hot corners.

## 9. Headroom at ss -40 C

Every current source keeps the headroom below at ss -40 C, as VDS minus vdsat
(run C). The IREF row itself is worst at ff 85 C with 173.6 mV.

| source | headroom at ss -40 C (mV) |
|---|---|
| fixture mirror output (VSD - vdsat) | 157.4 |
| IREF pin, V(VDDA) - V(IREF) | 247.0 |
| multiplier device | 733.9 |
| pfet copy into the follower | 409.7 |
| nvt follower | 478.4 |
| sink | 107.6 |
| VP pull-down | -72.0, in triode by design |

The overdrive and IREF headroom no longer bind at the same corner (design
review T3). At ss -40 C the overdrive is -31.0 mV and the IREF pin has
247.0 mV, because VCM falls to 0.174 V there. The sink, at 107.6 mV, is then
the closest source to its edge.

The sink's figure is checked by a second simulation in run C (figure
hr_sink_sweep_mv). A copy of the sink at the sink's VGS has its drain swept
down from V(VCM), and its headroom is how far VDS falls before the current is
10 % below its value at V(VCM). The copy carries the sink's current within
0.005 %. The sweep gives 97.3 mV at ss -40 C, 0.90 times VDS minus vdsat, and
0.90 to 0.94 times it over the seven corners. The case biasgen-hand-headroom
holds the two within 20 % at ss -40 C.
