<!-- -------------------------------------------------------------------------
     results.md: figures of the four design-review cases
     ------------------------------------------------------------------------- -->

# Design-review studies: figures

## 1. Set-up

All runs use ngspice 45 with the SkyWater sky130 combined model library
(`.lib` sections tt, ss, ff), one thread (`set num_threads=1`,
`set ngbehavior=hsa`, `set ng_nomodcheck` in a `.spiceinit` per run folder),
1.2 V supply. Corners follow the specification (corner table): tt 27/-40/85 C,
ss -40/85 C, ff -40/85 C. The decks for cases 1 to 3 hold only ideal R, C and
sources besides the transistors, so the res/cap high and low halves of the ss
and ff corners do not enter; passives stay nominal. Each deck writes its
figures as `name = value`; `doc/studies/run.sh CASE` copies the deck into
`build/studies/CASE/CORNER/`, swaps its `.lib` section and `.temp` line, runs
it and collects the figures in `build/studies/CASE/summary.txt`.

The commands, from the repository root, were:

| case | command | corners |
| --- | --- | --- |
| 1 | `doc/studies/run.sh s1` | tt 27 C, ss -40 C |
| 2 | `doc/studies/run.sh s2` | all seven |
| 3 | `doc/studies/run.sh s3` | all seven |
| 4 | `signoff extract signoff/rajprim.toml rp_switch_array rp_switch_array_p40`, then `doc/studies/run.sh s4` | tt 27 C |

## 2. Case 1: pfet switch conduction

Each switch has S and D at 0.305 V and 0.295 V (VDS 10 mV about VCM 0.3 V)
and its gate at the plan's LO peak: pfet gates at VP - 0.6 = -0.5 V, the nfet
gate at VN + 0.6 = 1.35 V (VN = 0.75 V as the plan states), nfet body at 0 V.
Conductance g = I / 10 mV; ratio = g / g(nfet). Vth is the model's operating
point value.

| switch | well | g tt 27 C (mS) | ratio tt | Vth tt (V) | g ss -40 C (mS) | ratio ss -40 | Vth ss -40 (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 W 20 L 0.15 | body 0 V | 8.89 | 1 | 0.786 | 8.06 | 1 | 0.865 |
| pfet_01v8 W 40 L 0.15 | VDDA 1.2 V | 0.126 | 1.42 % | 0.919 | 0.00206 | 0.026 % | 1.091 |
| pfet_01v8 W 40 L 0.15 | VCM 0.3 V | 0.756 | 8.50 % | 0.782 | 0.0349 | 0.43 % | 0.968 |
| pfet_01v8_lvt W 40 L 0.35 | VCM 0.3 V | 2.49 | 28.1 % | 0.291 | 1.57 | 19.5 % | 0.545 |
| pfet_01v8_lvt W 40 L 0.35 | VDDA 1.2 V | 1.82 | 20.5 % | 0.468 | 0.597 | 7.4 % | 0.712 |

In on-resistance: nfet 113 ohm (tt) and 124 ohm (ss -40 C); pfet_01v8 with its
well on VDDA 7.9 kohm (tt) and 486 kohm (ss -40 C); the lvt fix with its well
on VCM 401 ohm (tt) and 637 ohm (ss -40 C).

Verdict: holds. The pfet_01v8 half carries 1.4 % of the nfet's conductance at
tt and 0.03 % at ss -40 C with its well on VDDA; 8.5 % and 0.4 % with the well
on VCM. The suggested pfet_01v8_lvt L 0.35 with its well on VCM reaches 28 %
(tt) and 19 % (ss -40 C). With the model's own VN (section 4, about 0.95 V)
the nfet gate peak is higher and these ratios fall further.

## 3. Case 2: gate voltage at LO restart

An ideal driver (0/1.2 V, 20 ps 10-90 % edges) feeds each switch gate through
Cc; Rb = 20 kohm goes to VP = 0.1 V (pfet) or to VN from the nfet_01v8_lvt
diode at 10 uA on VCM (nfet). The driver rests at its level in the operating
point, which is the fully settled state for any hold time, and restarts at
2.4 GHz at t = 1 ns; the run lasts 6 ns with a 2 ps step limit. S and D sit
at VCM = 0.3 V, so |VGS| = |VGD| = |Vg - 0.3|. Cc = 19 Cg, with Cg the gate
charge over the steady +/-0.57 V swing divided by 1.14 V; Cc and Rb are ideal.

The measured gate capacitances, in fF, were:

| Cg (fF) | tt | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pfet_01v8, well VDDA | 24.0 | 23.0 | 25.7 | 22.0 | 23.9 | 24.3 | 27.9 |
| pfet_01v8, well VCM | 29.7 | 28.0 | 31.9 | 27.1 | 30.4 | 29.1 | 33.7 |
| pfet_01v8_lvt L 0.35, well VCM | 54.4 | 46.1 | 61.9 | 40.7 | 54.9 | 52.8 | 69.4 |
| nfet_01v8, body 0 V | 22.6 | 22.5 | 22.7 | 22.2 | 22.4 | 22.9 | 23.1 |
| nfet_01v8, body VCM | 23.5 | 23.5 | 23.6 | 23.2 | 23.3 | 23.8 | 23.9 |

The pfet gates, resting at VP with the driver high, reached on the first
falling edge:

| pfet gates | tt | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| first-edge ratio dVg/1.2 V | 0.927 | 0.931 | 0.927 | 0.932 | 0.926 | 0.930 | 0.928 |
| pfet_01v8 gate minimum (V) | -1.013 | -1.017 | -1.012 | -1.018 | -1.011 | -1.016 | -1.013 |
| \|VGB\|, well on VDDA (V) | 2.213 | 2.217 | 2.212 | 2.218 | 2.211 | 2.216 | 2.213 |
| \|VGB\| = \|VGS\|, well on VCM (V) | 1.318 | 1.321 | 1.319 | 1.321 | 1.318 | 1.321 | 1.320 |
| lvt fix gate minimum (V) | -1.002 | -0.996 | -1.007 | -0.995 | -1.003 | -1.000 | -1.012 |
| lvt fix \|VGB\|, well on VCM (V) | 1.302 | 1.296 | 1.307 | 1.295 | 1.303 | 1.300 | 1.312 |

The nfet gates, resting at VN with the driver low, reached on the first
rising edge:

| nfet gates | tt | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| VN from the diode (V) | 0.946 | 0.980 | 0.921 | 1.007 | 0.948 | 0.953 | 0.894 |
| first-edge ratio dVg/1.2 V | 0.936 | 0.936 | 0.937 | 0.935 | 0.937 | 0.936 | 0.937 |
| gate maximum (V) | 2.070 | 2.102 | 2.045 | 2.129 | 2.072 | 2.076 | 2.019 |
| \|VGB\|, body on 0 V (V) | 2.070 | 2.102 | 2.045 | 2.129 | 2.072 | 2.076 | 2.019 |
| \|VGS\| = \|VGD\| (V) | 1.770 | 1.802 | 1.745 | 1.829 | 1.772 | 1.776 | 1.719 |
| \|VGB\|, body on VCM (V) | 1.772 | 1.805 | 1.747 | 1.831 | 1.774 | 1.778 | 1.721 |

Verdict: holds for the pfet with its well on VDDA (2.21 to 2.22 V at every
corner against vox_max 1.95 V) and for the nfet with its body on 0 V (2.02 to
2.13 V, worst at ss -40 C). With the well or body on VCM the worst oxide
voltage is 1.32 V (pfet) and 1.83 V (nfet, ss -40 C), under 1.95 V. The first
edge couples 0.93 of the swing, not 0.95: the gate capacitance grows as the
gate goes past its steady swing.

## 4. Case 3: VN diode and IREF headroom

The nfet_01v8_lvt diode (W 4 um as 2 fingers, L 0.5 um) carries an ideal
10 uA with its source on VCM; headroom is 1.2 V - V(IREF). Body on 0 V is the
plain device in the substrate; body on source is the deep-n-well variant.

| diode, ideal 10 uA | tt | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| VGS, VCM 0.30, body 0 V (V) | 0.646 | 0.680 | 0.621 | 0.707 | 0.648 | 0.653 | 0.594 |
| VGS, VCM 0.45, body 0 V (V) | 0.667 | 0.701 | 0.642 | 0.728 | 0.669 | 0.674 | 0.616 |
| VGS, body on source (V) | 0.599 | 0.632 | 0.574 | 0.659 | 0.601 | 0.606 | 0.548 |
| headroom, VCM 0.30, body 0 V (V) | 0.254 | 0.220 | 0.279 | 0.193 | 0.252 | 0.247 | 0.306 |
| headroom, VCM 0.45, body 0 V (V) | 0.083 | 0.049 | 0.108 | 0.022 | 0.081 | 0.076 | 0.134 |
| headroom, VCM 0.30, body on source (V) | 0.301 | 0.268 | 0.326 | 0.241 | 0.299 | 0.294 | 0.352 |
| headroom, VCM 0.45, body on source (V) | 0.151 | 0.118 | 0.176 | 0.091 | 0.149 | 0.144 | 0.202 |

The same diode (body on 0 V) was then fed by a 1:1 pfet_01v8 L 1 um mirror on
VDDA, whose reference side carries an ideal 10 uA. W 8 um (2 fingers) gives
VDSAT 0.18 V at tt, the reviewer's 0.15 to 0.2 V; W 32 um (8 fingers) keeps
the reference VSG under 1.2 V at ss -40 C (1.179 V).

| pfet mirror into the diode | tt | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| W 8: reference VSG (V) | 1.175 | 1.263 | 1.096 | 1.277 | 1.111 | 1.249 | 1.082 |
| W 8: VDSAT (V) | 0.182 | 0.158 | 0.201 | 0.160 | 0.203 | 0.157 | 0.199 |
| W 8: diode current, VCM 0.30 (uA) | 9.51 | 9.44 | 9.56 | 9.33 | 9.48 | 9.51 | 9.61 |
| W 8: diode current, VCM 0.45 (uA) | 7.13 | 6.18 | 7.63 | 5.05 | 6.85 | 7.21 | 8.29 |
| W 32: reference VSG (V) | 1.061 | 1.166 | 0.968 | 1.179 | 0.982 | 1.154 | 0.955 |
| W 32: VDSAT (V) | 0.104 | 0.089 | 0.116 | 0.090 | 0.117 | 0.088 | 0.115 |
| W 32: diode current, VCM 0.30 (uA) | 9.62 | 9.55 | 9.67 | 9.50 | 9.64 | 9.58 | 9.70 |
| W 32: diode current, VCM 0.45 (uA) | 8.51 | 7.61 | 8.90 | 6.30 | 8.29 | 8.53 | 9.24 |

Verdict: holds. At ss -40 C with VCM 0.45 V the IREF pin sits 22 mV below
VDDA (91 mV with the body on source), and a real pfet source delivers 5.0 uA
(W 8) or 6.3 uA (W 32) instead of 10 uA; with VCM 0.3 V it delivers 9.3 and
9.5 uA (193 mV headroom). The diode's VGS at 10 uA is 0.59 to 0.73 V, not the
0.45 V the plan's VN = 0.3 + 0.45 V assumes. The W 8 reference needs a gate
below 0 V at all three -40 C corners. nfet_01v8_lvt W 4 nf 2 loaded at L 0.5
at every corner.

## 5. Case 4: CI time

Both switch arrays were extracted with RC parasitics (nfet array: 8 finger
devices, 201 R, 24 C; pfet array: 16 finger devices, 587 R, 40 C). The deck
holds two of each as a complementary quad on one LO phase, RF 10 mV per side
at 2.41 GHz through 50 ohm, IF loads 1 kohm to 0.3 V with 50 fF, gates driven
by ideal 2.4 GHz squares through 1 pF and 20 kohm to VN 0.75 V or VP 0.1 V;
`tran 2p 125n 0 2p`, only the IF nodes saved, one thread, tt 27 C. The
figures come from `rusage all`. Its "Total analysis time" is taken as CPU
time: the run is single-threaded, and the shell's user time of an earlier run
(104.4 s) matched its analysis time (100.3 s) plus model loading.

| figure | value |
| --- | --- |
| circuit equations | 579 |
| elements (fingers + R + C) | 48 + 1,576 + 128 = 1,752 |
| time points, Newton iterations | 66,006, 170,352 |
| CPU time, analysis (s) | 114.9 (an earlier run of the same netlist: 100.3) |
| of which matrix load, factor, solve (s) | 36.3, 63.7, 9.5 |
| wall time including model loading (s) | 119.7 |
| differential IF at 10 MHz, sanity (mV) | 7.47 |

To see how the time grows with size, the quad was copied 2 and 4 times in
one deck (tran 25 ns, otherwise equal; derived decks in
`build/studies/s4_scale/`, not committed). The same three were run once
more with `.options klu`.

| copies | equations | CPU, default solver (s) | CPU, KLU (s) |
| --- | --- | --- | --- |
| 1 | 579 | 18.6 | 9.1 |
| 2 | 1,149 | 49.2 | 20.4 |
| 4 | 2,289 | 135.3 | 66.7 |

CPU time grows as N^1.43 with both solvers (135.3/18.6 = 7.28 = 4^1.43).
The full 125 ns quad with KLU took 42.4 s against 100.3 s with the default
solver in the same session (ratio 0.42).

The block's N is estimated from its finger count against the quad's 48:
switches 48; two LO drivers of 6 inverters tapering 2, 2, 2, 4, 8, 16 fingers
(n plus p) = 2 x 34 = 68; bias generator 15 devices x 2 = 30; Cc, Rb and the
VN decoupling about 9. That is 155 fingers, 155/48 = 3.2; with the routes,
shield and guard ring between cells, N = 4.

The signoff workload in 125 ns equivalents is 7 x (125 + 125) + 40 x 45 +
7 x 125 = 4,425 ns = 35.4 runs, in 14 + 40 + 7 = 61 ngspice starts of
4.8 s model loading each; the small runs (operating point, noise) are left
out. On 2 cores: T = (35.4 x 114.9 s x f(N) + 61 x 4.8 s) / 2.

| N | f(N) = N (linear) | T, linear (s) | f(N) = N^1.43 | T, measured growth (s) | T, measured growth with KLU (s) |
| --- | --- | --- | --- | --- | --- |
| 1 | 1 | 2,181 | 1 | 2,181 | 1,006 |
| 2 | 2 | 4,215 | 2.70 | 5,635 | 2,466 |
| 4 | 4 | 8,283 | 7.28 | 14,955 | 6,403 |
| 8 | 8 | 16,418 | 19.6 | 40,101 | 17,028 |

Verdict: holds. At N = 4 the simulations alone need 8,300 s (linear) to
15,000 s (measured growth) on 2 cores against a CI run of 7,200 s; the
break-even is N = 3.5 (linear) or 2.4 (measured growth). KLU brings N = 4 to
6,400 s, which still leaves under 800 s for extraction, layout checks and
tests.

## 6. Not run, and observations

- Not run: the res/cap high and low model files (no such passives in decks
  1 to 3); case 1 at corners other than tt 27 C and ss -40 C; case 4 at
  corners other than tt 27 C; mismatch; the signoff tool's own benches; the
  gate settling after restart beyond 6 ns.
- ngspice 45 expands `$PDK_ROOT` inside `.lib`, so the decks name the model
  library through it and `run.sh` swaps only the corner lines.
- nfet_01v8_lvt at L 0.15 with W 4 nf 2 loaded and solved its operating point
  at ff 85 C here; the reported stop was not reproduced.
- The extracted netlists tie their substrate node to ground inside the
  subcircuit through 1 milliohm.
- The case 4 sanity figure (7.47 mV differential IF from 20 mV differential
  RF, about -8.6 dB) is consistent with case 1's weak pfet half; it is not
  the specification's conversion-gain measurement.
- CPU time of the same netlist differed by 15 % between two runs in one
  session (100.3 s and 114.9 s).
