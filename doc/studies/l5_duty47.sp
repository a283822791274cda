* ----------------------------------------------------------------------------
* l5_duty47.sp: pfet overdrive with both LO phases at 47 % duty
* ----------------------------------------------------------------------------
* As l1_restart.sp, with LOP and LON each high for 47 % of the period at
* mid-level, so that both are low together for 6 %.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice
.include ../../cells/rp_lodrv.spice
.include ../../cells/rp_enls.spice
.include ../../cells/rp_quad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-5

.param duty=0.47 v18=1.8 tlo={1/2.4G} edge=20p
.param ramp={edge/0.8} tlow={(1-duty)*tlo-ramp} thigh={duty*tlo-ramp}

* EN high throughout
ven enin 0 1.8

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
op
let vth_gnp_v = @m.xq.xnp.msky130_fd_pr__nfet_01v8[vth]
let vth_gnn_v = @m.xq.xnn.msky130_fd_pr__nfet_01v8[vth]
let vth_gpp_v = abs(@m.xq.xpp.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_gpn_v = abs(@m.xq.xpn.msky130_fd_pr__pfet_01v8_lvt[vth])
print vth_gnp_v vth_gnn_v vth_gpp_v vth_gpn_v

* The tran is bounded by a count of time points, about five times the
* 81,000 that 250 points per LO period give.
stop after 400000
tran 2p 135n 0 2p
if time[length(time) - 1] < 135n - 1f
  echo "tran ended short of its stop time 135n"
  quit 1
end

* gates in the window: swing, 10-90 % edges, duty.  An edge time is the
* mean over the window's 240 edges of one sense, from the time the gate
* spends between its 10 % and 90 % levels while moving that way.  An nfet
* gate conducts while V(gate) - V(VCM) is above the switch's threshold at
* the operating point, and a pfet gate's duty is its high time at its own
* mid-level.
foreach node gnp gnn gpp gpn
  meas tran high max v($node) from=35n to=135n
  meas tran low min v($node) from=35n to=135n
  let {$node}_max_v = high
  let {$node}_min_v = low
  let between = (v($node) gt low + 0.1 * (high - low)) * (v($node) lt high - 0.1 * (high - low))
  let rising = deriv(v($node)) gt 0
  let up = between * rising
  let down = between * (1 - rising)
  meas tran trise integ up from=35n to=135n
  meas tran tfall integ down from=35n to=135n
  let {$node}_rise_ps = 1e12 * trise / 240
  let {$node}_fall_ps = 1e12 * tfall / 240
  print {$node}_max_v {$node}_min_v {$node}_rise_ps {$node}_fall_ps
end
foreach node gnp gnn
  let on = (v($node) - v(vcm)) gt op1.vth_{$node}_v
  meas tran share integ on from=35n to=135n
  let {$node}_duty_pct = 100 * share / 100n
  print {$node}_duty_pct
end
foreach node gpp gpn
  let high = v($node) gt 0.5 * ({$node}_max_v + {$node}_min_v)
  meas tran share integ high from=35n to=135n
  let {$node}_duty_pct = 100 * share / 100n
  print {$node}_duty_pct
end
* pfet_vov_peak against VCM's mean over the window
meas tran vcm_mean avg v(vcm) from=35n to=135n
let vov_gpp_mv = 1e3 * (vcm_mean - gpp_min_v - op1.vth_gpp_v)
let vov_gpn_mv = 1e3 * (vcm_mean - gpn_min_v - op1.vth_gpn_v)
print vov_gpp_mv vov_gpn_mv
.endc
.end
