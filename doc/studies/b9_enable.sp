* ----------------------------------------------------------------------------
* b9_enable.sp: enable edge on the switch quad, biased by rp_biasgen
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b9 (seven corners).  Started from the shared
* review deck of the enable charge (fourth design review, U2), with the
* quad's own switches in place of its ideal gate capacitors.  The LO
* drivers are modelled by their averages.  With EN low the nfet-gate
* drivers rest high and the pfet-gate drivers low, so the gates sit at VN
* and VP.  At the enable edge (10 ns, 100 ps ramp) the nfet-gate averages
* step down 0.6 V and the pfet-gate averages step up 0.6 V.
* Each node is written to NODE.dat, and its settle: line has run.sh read the
* time after the edge from which it stays within 1 mV of its final value,
* with the last 1 us of the run settled.  NODE_before_v is the node before
* the edge and NODE_peak_mv its largest excursion from there, with sign.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice

* supply and the fixture's IREF mirror, pfet_01v8 W 32 L 1, 1:1
vsupply vdda 0 1.2
iref_ideal ref 0 dc 10u
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xbias vdda 0 iref vn vp vcm rp_biasgen

* driver averages: nfet-gate drivers rest high, pfet-gate drivers low
vdn dn 0 pwl(0 1.2 10n 1.2 10.1n 0.6)
vdp dp 0 pwl(0 0   10n 0   10.1n 0.6)

* coupling and bias resistors: gn1 and gp1 switch path P, gn2 and gp2 path N
ccn1 dn gn1 0.5p
rbn1 gn1 vn 6k
ccn2 dn gn2 0.5p
rbn2 gn2 vn 6k
ccp1 dp gp1 1.5p
rbp1 gp1 vp 2k
ccp2 dp gp2 1.5p
rbp2 gp2 vp 2k

* RF held quiet through 50 ohm and the bench's 10 pF
vrf rfs 0 dc 0
rrf rfs rfa 50
crf rfa rf 10p

* quad: nfet bodies and pfet wells on VCM
xn1 ifp gn1 rf vcm sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8
xn2 ifn gn2 rf vcm sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8
xp1 ifp gp1 rf vcm sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16
xp2 ifn gp2 rf vcm sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16

* IF loads
rl1 ifp vcm 1k
rl2 ifn vcm 1k
cl1 ifp 0 50f
cl2 ifn 0 50f

.control
* The tran is bounded by a count of time points, about three times the
* 10,019 it takes at every corner.
stop after 30000
tran 1n 10u 0 1n
* A run cut short quits here, so that no figure is read from its waveform
* (1 fs allows for the rounding of the last point).
if time[length(time) - 1] < 10u - 1f
  echo "tran ended short of its stop time 10u"
  quit 1
end

foreach node vn vp vcm gn1 gn2 gp1 gp2
  meas tran before find v($node) at=10n
  let change = v($node) - before
  meas tran high max change from=10n to=10u
  meas tran low min change from=10n to=10u
  let {$node}_before_v = before
  let {$node}_peak_mv = 1e3 * (abs(high) >= abs(low) ? high : low)
  print {$node}_before_v {$node}_peak_mv
  wrdata {$node}.dat v($node)
  echo "settle: {$node}.dat -at 10e-9 -tol 1e-3 -window 1e-6"
end
.endc
.end
