* ----------------------------------------------------------------------------
* b8_restart.sp: LO restart on the switch quad, biased by rp_biasgen
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b8 (seven corners).  Started from the shared
* review deck of the LO restart (fourth design review, U3 to U5): ideal LO
* squares through 60 ohm, the quad's sizes, Cc 1.5 pF and Rb 2 kohm on the
* pfet gates, Cc 0.5 pF and Rb 6 kohm on the nfet gates, the bench's 10 pF
* RF coupling and 1 kohm IF loads.  VP is rp_biasgen's own, as drawn.
* The operating point has LOP high and LON low, so the gates have settled at
* VN and VP; the LO starts at t = 0.  The window is 35 to 135 ns, and each
* figure d_NAME_mv is the mean over its last tenth (125 to 135 ns) minus the
* mean over its first tenth (35 to 45 ns), as the block's settle check reads
* it.  Each tenth is 24 whole LO periods.  The run is repeated with both
* phases at a shared duty of 48 % and 52 %, each pass headed by its duty_pct.
* At 50 % the IF common mode and V(VCM) are also written to ifcm_50.dat and
* vcm_50.dat, and tools/settle.tcl reads their drift again from the
* waveform as tcl_d_ifcm_mv and tcl_d_vcm_mv, each printed after the figure
* it checks.  Its means are interpolated to the edges of each tenth, where
* meas avg starts and ends at the samples inside it.  The LO breakpoint at
* 125 ns falls a rounding error before 125n, so meas starts the last tenth
* one time step (0.2 ps) late, which moves d_ifcm_mv by 0.4 uV at ff 85 C.
* r_vp_ohm is VP's resistance at 1 kHz from an AC current into VP at the
* operating point; r_vp_restart_ohm is the largest excursion of VP over the
* restart divided by the largest current the two pfet-gate resistors carry
* into VP.
* reltol is tightened because at the default 1e-3 VN moves 1.5 to 1.7 mV
* across the window at ff 85 C and 48 % (trapezoidal or gear), against
* 0.13 mV at 1e-5, an integration error that would fail the settle check.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice

.options reltol=1e-5

.param duty_pct=50 tr=20p tlo={1/2.4G}
.param duty={duty_pct/100}
.param tlow={(1-duty)*tlo-tr} thigh={duty*tlo-tr}

* supply and the fixture's IREF mirror, pfet_01v8 W 32 L 1, 1:1
vsupply vdda 0 1.2
iref_ideal ref 0 dc 10u
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xbias vdda 0 iref vn vp vcm rp_biasgen
* AC probe of VP, open in the transient
ivp 0 vp dc 0 ac 1

* LO drivers: LOP high and LON low before t = 0; each phase is high for
* duty x tlo at mid-level
vlop lopd 0 pulse(1.2 0 0 {tr} {tr} {tlow} {tlo})
vlon lond 0 pulse(0 1.2 0 {tr} {tr} {thigh} {tlo})
rdp lopd lop 60
rdn lond lon 60

* coupling and bias resistors: gn1 and gp1 switch path P, gn2 and gp2 path N
ccn1 lop gn1 0.5p
rbn1 gn1 vn 6k
ccn2 lon gn2 0.5p
rbn2 gn2 vn 6k
ccp1 lon gp1 1.5p
rbp1 gp1 vp 2k
ccp2 lop gp2 1.5p
rbp2 gp2 vp 2k

* RF at 2.41 GHz through 50 ohm and the bench's 10 pF
vrf rfs 0 sin(0 10m 2.41G)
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
op
let vcm_v = v(vcm)
let vp_v = v(vp)
let vn_v = v(vn)
print vcm_v vp_v vn_v
ac lin 1 1k 1k
let r_vp_ohm = mag(v(vp))
print r_vp_ohm

* Each pass is bounded by a count of time points, about three times the
* 84,817 of the longest (tt -40 C, 52 %) and above the 89,801 that gear
* takes at ff 85 C.  The count is set after reset, which drops it.  A run
* cut short quits, so that no figure is read from its waveform (1 fs allows
* for the rounding of the last point).
foreach d 50 48 52
  alterparam duty_pct = $d
  reset
  stop after 250000
  tran 2p 135n 0 2p
  if time[length(time) - 1] < 135n - 1f
    echo "tran ended short of its stop time 135n"
    quit 1
  end
  let vp0 = v(vp)[0]
  let vcm0 = v(vcm)[0]
  let ifcm = 0.5 * (v(ifp) + v(ifn))
  let ivp_in = (v(gp1) - v(vp)) / 2k + (v(gp2) - v(vp)) / 2k
  let dvp = v(vp) - vp0
  meas tran ifa avg ifcm from=35n to=45n
  meas tran ifb avg ifcm from=125n to=135n
  meas tran vca avg v(vcm) from=35n to=45n
  meas tran vcb avg v(vcm) from=125n to=135n
  meas tran vpa avg v(vp) from=35n to=45n
  meas tran vpb avg v(vp) from=125n to=135n
  meas tran vna avg v(vn) from=35n to=45n
  meas tran vnb avg v(vn) from=125n to=135n
  meas tran gp1a avg v(gp1) from=35n to=45n
  meas tran gp1b avg v(gp1) from=125n to=135n
  meas tran gp2a avg v(gp2) from=35n to=45n
  meas tran gp2b avg v(gp2) from=125n to=135n
  meas tran gn1a avg v(gn1) from=35n to=45n
  meas tran gn1b avg v(gn1) from=125n to=135n
  meas tran gn2a avg v(gn2) from=35n to=45n
  meas tran gn2b avg v(gn2) from=125n to=135n
  meas tran vcmhi max v(vcm) from=0 to=135n
  meas tran vcmlo min v(vcm) from=0 to=135n
  meas tran vphi max dvp from=0 to=135n
  meas tran vplo min dvp from=0 to=135n
  meas tran iphi max ivp_in from=0 to=135n
  meas tran iplo min ivp_in from=0 to=135n
  echo "duty_pct = $d"
  let d_ifcm_mv = 1e3 * (ifb - ifa)
  let d_vcm_mv = 1e3 * (vcb - vca)
  let d_vp_mv = 1e3 * (vpb - vpa)
  let d_vn_mv = 1e3 * (vnb - vna)
  let d_gp1_mv = 1e3 * (gp1b - gp1a)
  let d_gp2_mv = 1e3 * (gp2b - gp2a)
  let d_gn1_mv = 1e3 * (gn1b - gn1a)
  let d_gn2_mv = 1e3 * (gn2b - gn2a)
  let vcm_peak_up_mv = 1e3 * (vcmhi - vcm0)
  let vcm_peak_down_mv = 1e3 * (vcm0 - vcmlo)
  let vp_swing = max(abs(vphi), abs(vplo))
  let ivp_peak = max(abs(iphi), abs(iplo))
  let vp_peak_mv = 1e3 * vp_swing
  let ivp_peak_ua = 1e6 * ivp_peak
  let r_vp_restart_ohm = vp_swing / ivp_peak
  print d_ifcm_mv
  if $d = 50
    wrdata ifcm_50.dat ifcm
    echo "settle: drift ifcm_50.dat -from 35e-9 -to 135e-9 -name tcl_d_ifcm_mv"
  end
  print d_vcm_mv
  if $d = 50
    wrdata vcm_50.dat v(vcm)
    echo "settle: drift vcm_50.dat -from 35e-9 -to 135e-9 -name tcl_d_vcm_mv"
  end
  print d_vp_mv d_vn_mv d_gp1_mv d_gp2_mv d_gn1_mv d_gn2_mv
  print vcm_peak_up_mv vcm_peak_down_mv vp_peak_mv ivp_peak_ua r_vp_restart_ohm
end
.endc
.end
