* ----------------------------------------------------------------------------
* l7_disabled.sp: RF to IF through the quad with EN low, LO running
* ----------------------------------------------------------------------------
* Two passes, with the 1.8 V supply on and at 0 V; its cell's input is low
* in both.  Each DFT bin is taken with a rectangular window over 5 to
* 105 ns, one whole IF period and 241 whole RF periods.  gain_db is the
* 10 MHz bin of V(IFP) - V(IFN) over the 2.41 GHz bin of V(RF), and
* feed_ifp_db and feed_if_db are the 2.41 GHz bins of V(IFP) and of
* V(IFP) - V(IFN) over the same.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice
.include ../../cells/rp_lodrv.spice
.include ../../cells/rp_enls.spice
.include ../../cells/rp_quad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-5

.param duty=0.5 v18=1.8 tlo={1/2.4G} edge=20p
.param ramp={edge/0.8} tlow={(1-duty)*tlo-ramp} thigh={duty*tlo-ramp}

* EN low throughout
ven enin 0 0

* supplies, the drivers on their own source
vsupply vdda  0 1.2
vdrive  vddd  0 1.2
v18     vdd18 0 {v18}

* fixture's IREF mirror, pfet_01v8 W 32 L 1, 1:1
iref_ideal ref 0 dc 10u
xref ref  ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xbias vdda 0 iref vn vp vcm rp_biasgen

* enable from a 1.8 V cell
xbuf enin 0 0 vdd18 vdd18 en18 sky130_fd_sc_hd__buf_2
xls  en18 en enb vdda 0 rp_enls

* LO through 50 ohm, LOP high and LON low before t = 0
vlop lops 0 pulse(1.2 0 0 {ramp} {ramp} {tlow}  {tlo})
vlon lons 0 pulse(0 1.2 0 {ramp} {ramp} {thigh} {tlo})
rlop lops lop 50
rlon lons lon 50

* drivers: xda takes LOP, xdb LON
xda lop en enb gnp gpn vn vp vddd 0 rp_lodrv
xdb lon en enb gnn gpp vn vp vddd 0 rp_lodrv

* RF at 2.41 GHz through 50 ohm and 10 pF
vrf rfs 0 sin(0 10m 2.41G)
rrf rfs rfa 50
crf rfa rf  10p

* quad, single-ended RF on both sides
xq rf rf ifp ifn gnp gnn gpp gpn vcm 0 rp_quad

* IF loads
rl1 ifp vcm 1k
rl2 ifn vcm 1k
cl1 ifp 0   50f
cl2 ifn 0   50f

.control
foreach supply 1.8 0
  alterparam v18 = $supply
  reset
  op
  echo "v18_v = $supply"
  let en18_v = v(en18)
  let en_v = v(en)
  let enb_v = v(enb)
  let vsg_gpp_mv = 1e3 * (v(rf) - v(gpp) - abs(@m.xq.xpp.msky130_fd_pr__pfet_01v8_lvt[vth]))
  let vsg_gpn_mv = 1e3 * (v(rf) - v(gpn) - abs(@m.xq.xpn.msky130_fd_pr__pfet_01v8_lvt[vth]))
  let vgs_gnp_mv = 1e3 * (v(gnp) - v(rf) - @m.xq.xnp.msky130_fd_pr__nfet_01v8[vth])
  let vgs_gnn_mv = 1e3 * (v(gnn) - v(rf) - @m.xq.xnn.msky130_fd_pr__nfet_01v8[vth])
  print en18_v en_v enb_v vsg_gpp_mv vsg_gpn_mv vgs_gnp_mv vgs_gnn_mv

  * The tran is bounded by a count of time points, about five times
  * the 63,000 that 250 points per LO period would give.
  stop after 320000
  tran 2p 105n 0 2p
  if time[length(time) - 1] < 105n - 1f
    echo "tran ended short of its stop time 105n"
    quit 1
  end
  let vif = v(ifp) - v(ifn)
  let ifc = vif * cos(2 * pi * 10e6 * time)
  let ifs = vif * sin(2 * pi * 10e6 * time)
  let ffc = vif * cos(2 * pi * 2.41e9 * time)
  let ffs = vif * sin(2 * pi * 2.41e9 * time)
  let fpc = v(ifp) * cos(2 * pi * 2.41e9 * time)
  let fps = v(ifp) * sin(2 * pi * 2.41e9 * time)
  let rfc = v(rf) * cos(2 * pi * 2.41e9 * time)
  let rfs = v(rf) * sin(2 * pi * 2.41e9 * time)
  foreach part ifc ifs ffc ffs fpc fps rfc rfs
    meas tran bin integ $part from=5n to=105n
    let {$part}_bin = bin
  end
  let rf_power = rfc_bin^2 + rfs_bin^2
  let gain_db = 10 * log10((ifc_bin^2 + ifs_bin^2) / rf_power)
  let feed_if_db = 10 * log10((ffc_bin^2 + ffs_bin^2) / rf_power)
  let feed_ifp_db = 10 * log10((fpc_bin^2 + fps_bin^2) / rf_power)
  print gain_db feed_if_db feed_ifp_db
end
.endc
.end
