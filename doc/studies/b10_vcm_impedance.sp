* ----------------------------------------------------------------------------
* b10_vcm_impedance.sp: IF common mode at a restart against VCM's impedance
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b10 (seven corners).  The restart of b8_restart.sp
* at 50 % duty, but the quad's VCM (its wells, bodies and IF loads) is driven
* by an ideal copy of rp_biasgen's VCM through a resistance or an inductance.
* Each pass prints the impedance (z_ohm, or z_h in henries) and the IF common
* mode's and the quad's VCM's movement across the 35 to 135 ns window, last
* tenth minus first.  It gives the output impedance the VCM driver may have.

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

* quad's VCM from an ideal buffer
.param zr=1m zl=1f
ebuffer vcmb 0 vcm 0 1
rzout vcmb vcmz {zr}
lzout vcmz vcmq {zl}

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
xn1 ifp gn1 rf vcmq sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8
xn2 ifn gn2 rf vcmq sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8
xp1 ifp gp1 rf vcmq sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16
xp2 ifn gp2 rf vcmq sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16

* IF loads
rl1 ifp vcmq 1k
rl2 ifn vcmq 1k
cl1 ifp 0 50f
cl2 ifn 0 50f

.control
* Each pass is bounded by a count of time points, about three times the
* 83,502 of the longest (tt -40 C).  The count is set after reset, which
* drops it.  A run cut short quits, so that no figure is read from its
* waveform (1 fs allows for the rounding of the last point).
foreach r 0.001 50 100 200 400
  alterparam zr = $r
  reset
  stop after 250000
  tran 2p 135n 0 2p
  if time[length(time) - 1] < 135n - 1f
    echo "tran ended short of its stop time 135n"
    quit 1
  end
  let ifcm = 0.5 * (v(ifp) + v(ifn))
  meas tran ifa avg ifcm from=35n to=45n
  meas tran ifb avg ifcm from=125n to=135n
  meas tran vca avg v(vcmq) from=35n to=45n
  meas tran vcb avg v(vcmq) from=125n to=135n
  echo "z_ohm = $r"
  let d_ifcm_mv = 1e3 * (ifb - ifa)
  let d_vcmq_mv = 1e3 * (vcb - vca)
  print d_ifcm_mv d_vcmq_mv
end
alterparam zr = 0.001
foreach l 0.3e-6 1e-6 3e-6
  alterparam zl = $l
  reset
  stop after 250000
  tran 2p 135n 0 2p
  if time[length(time) - 1] < 135n - 1f
    echo "tran ended short of its stop time 135n"
    quit 1
  end
  let ifcm = 0.5 * (v(ifp) + v(ifn))
  meas tran ifa avg ifcm from=35n to=45n
  meas tran ifb avg ifcm from=125n to=135n
  meas tran vca avg v(vcmq) from=35n to=45n
  meas tran vcb avg v(vcmq) from=125n to=135n
  echo "z_h = $l"
  let d_ifcm_mv = 1e3 * (ifb - ifa)
  let d_vcmq_mv = 1e3 * (vcb - vca)
  print d_ifcm_mv d_vcmq_mv
end
.endc
.end
