* ----------------------------------------------------------------------------
* e1_extracted_parts.sp: LO path restart with the drivers and quad extracted
* ----------------------------------------------------------------------------
* The restart deck l1 with rp_lodrv and rp_quad taken from their "c"
* extraction, rp_biasgen and rp_enls from their schematics.  Before the run,
* copy the two extracted netlists that signoff wrote into build/extracted/:
*   make test (or signoff run signoff/rajprim.toml)
*   cp build/signoff/rajprim/netlists/rp_lodrv.spice build/extracted/
*   cp build/signoff/rajprim/netlists/rp_quad.spice build/extracted/
* The extracted quad has one device a finger.  Each switch's threshold is read
* from one of its fingers (X6 of GNP, X7 of GNN, X0 of GPP, X1 of GPN in the
* extraction of commit 306e571); a renumbered extraction stops the run
* on a missing vector.  A switch's gate capacitance is its finger's times the
* number of fingers (8 and 16).  The block's own wiring is not in this run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice
.include ../../build/extracted/rp_lodrv.spice
.include ../../cells/rp_enls.spice
.include ../../build/extracted/rp_quad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-5

.param duty=0.5 v18=1.8 tlo={1/2.4G} edge=20p
.param ramp={edge/0.8} tlow={(1-duty)*tlo-ramp} thigh={duty*tlo-ramp}

* EN high throughout
ven enin 0 1.8

* Rb and Cc of the drivers at the corner, on nodes of their own
vprn prn 0 0.1
xprn prn 0 0 sky130_fd_pr__res_high_po_0p69 L=8
vprp prp 0 0.1
xprp prp 0 0 sky130_fd_pr__res_high_po_1p41 L=5
ipcn 0 pcn dc 0 ac 1
xpcn pcn 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
rpcn pcn 0 1g
ipcp 0 pcp dc 0 ac 1
xpcp pcp 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=27
rpcp pcp 0 1g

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
let vth_gnp_v = @m.xq.x6.msky130_fd_pr__nfet_01v8[vth]
let vth_gnn_v = @m.xq.x7.msky130_fd_pr__nfet_01v8[vth]
let vth_gpp_v = abs(@m.xq.x0.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_gpn_v = abs(@m.xq.x1.msky130_fd_pr__pfet_01v8_lvt[vth])
let cg_gnp_ff = 8e15 * @m.xq.x6.msky130_fd_pr__nfet_01v8[cgg]
let cg_gnn_ff = 8e15 * @m.xq.x7.msky130_fd_pr__nfet_01v8[cgg]
let cg_gpp_ff = 16e15 * @m.xq.x0.msky130_fd_pr__pfet_01v8_lvt[cgg]
let cg_gpn_ff = 16e15 * @m.xq.x1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let rb_n_kohm = 1e-3 * 0.1 / abs(i(vprn))
let rb_p_kohm = 1e-3 * 0.1 / abs(i(vprp))
print vth_gnp_v vth_gnn_v vth_gpp_v vth_gpn_v
print cg_gnp_ff cg_gnn_ff cg_gpp_ff cg_gpn_ff rb_n_kohm rb_p_kohm
foreach node gnp gnn gpp gpn vn vp vcm
  let {$node}_op_v = v($node)
  print {$node}_op_v
end
let ifcm_op_v = 0.5 * (v(ifp) + v(ifn))
let idrive_op_ua = -1e6 * i(vdrive)
let ivdda_op_ua = -1e6 * i(vsupply)
print ifcm_op_v idrive_op_ua ivdda_op_ua

ac lin 1 100meg 100meg
let cc_n_pf = 1e12 / (2 * pi * 100e6 * mag(v(pcn)))
let cc_p_pf = 1e12 / (2 * pi * 100e6 * mag(v(pcp)))
print cc_n_pf cc_p_pf
let tau_gnp_ns = 1e-3 * op1.rb_n_kohm * (cc_n_pf * 1e3 + op1.cg_gnp_ff)
let tau_gnn_ns = 1e-3 * op1.rb_n_kohm * (cc_n_pf * 1e3 + op1.cg_gnn_ff)
let tau_gpp_ns = 1e-3 * op1.rb_p_kohm * (cc_p_pf * 1e3 + op1.cg_gpp_ff)
let tau_gpn_ns = 1e-3 * op1.rb_p_kohm * (cc_p_pf * 1e3 + op1.cg_gpn_ff)
print tau_gnp_ns tau_gnn_ns tau_gpp_ns tau_gpn_ns

* The tran is bounded by a count of time points, about five times the
* 81,000 that 250 points per LO period give.
stop after 400000
tran 2p 135n 0 2p
if time[length(time) - 1] < 135n - 1f
  echo "tran ended short of its stop time 135n"
  quit 1
end

* gates in the window: swing, 10-90 % edges, duty, k.  An edge time is the
* mean over the window's 240 edges of one sense, from the time the gate
* spends between its 10 % and 90 % levels while moving that way.  An nfet
* gate conducts while V(gate) - V(VCM) is above the switch's threshold at
* the operating point, and a pfet gate's duty is its high time at its own
* mid-level.
let onp = v(xda.on)
let opn = v(xda.op)
let onn = v(xdb.on)
let opp = v(xdb.op)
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
foreach out onp opn onn opp
  meas tran high max $out from=35n to=135n
  meas tran low min $out from=35n to=135n
  let {$out}_swing_v = high - low
end
let k_gnp = (gnp_max_v - gnp_min_v) / onp_swing_v
let k_gpn = (gpn_max_v - gpn_min_v) / opn_swing_v
let k_gnn = (gnn_max_v - gnn_min_v) / onn_swing_v
let k_gpp = (gpp_max_v - gpp_min_v) / opp_swing_v
print onp_swing_v opn_swing_v onn_swing_v opp_swing_v k_gnp k_gpn k_gnn k_gpp

* supply currents in the window: drivers alone, rest of VDDA, 1.8 V cell
meas tran idrive avg i(vdrive) from=35n to=135n
meas tran ivdda avg i(vsupply) from=35n to=135n
meas tran i18 avg i(v18) from=35n to=135n
let idrive_ma = -1e3 * idrive
let ivdda_ma = -1e3 * ivdda
let i18_ua = -1e6 * i18
print idrive_ma ivdda_ma i18_ua

* EN and ENB in the window
foreach node en enb
  meas tran high max v($node) from=35n to=135n
  meas tran low min v($node) from=35n to=135n
  let {$node}_max_v = high
  let {$node}_min_v = low
  print {$node}_max_v {$node}_min_v
end

* pfet_vov_peak against VCM's mean over the window
meas tran vcm_mean avg v(vcm) from=35n to=135n
let vov_gpp_mv = 1e3 * (vcm_mean - gpp_min_v - op1.vth_gpp_v)
let vov_gpn_mv = 1e3 * (vcm_mean - gpn_min_v - op1.vth_gpn_v)
print vov_gpp_mv vov_gpn_mv

* oxide voltage over the restart, quad and transmission gates
define larger(x, y) (x + y + abs(x - y)) / 2
define stress(g, d, s, b) larger(larger(abs(g - s), abs(g - d)), abs(g - b))
let gnp_drain = v(ifp)
let gpp_drain = v(ifp)
let gnn_drain = v(ifn)
let gpn_drain = v(ifn)
foreach gate gnp gnn gpp gpn
  let oxide = stress(v($gate), {$gate}_drain, v(rf), v(vcm))
  meas tran vox_{$gate}_v max oxide from=0 to=135n
end
let xda_lo = v(lop)
let xdb_lo = v(lon)
foreach side xda xdb
  let lo = {$side}_lo
  let a = v({$side}.a)
  let oxide = stress(v(en), a, lo, 0)
  meas tran vox_{$side}_xtn_v max oxide from=0 to=135n
  let oxide = stress(v(enb), a, lo, v(vddd))
  meas tran vox_{$side}_xtp_v max oxide from=0 to=135n
  let oxide = stress(v(enb), a, 0, 0)
  meas tran vox_{$side}_xpd_v max oxide from=0 to=135n
end
print vox_gnp_v vox_gnn_v vox_gpp_v vox_gpn_v
print vox_xda_xtn_v vox_xda_xtp_v vox_xda_xpd_v vox_xdb_xtn_v vox_xdb_xtp_v vox_xdb_xpd_v

* residue, the mean over the window's first tenth against the operating
* point, and drift over the window.  The residue is not read over a single
* LO period, because meas avg starts and ends at the samples inside its
* interval, which moves a gate's mean over one period by up to 1 mV.
let ifcm = 0.5 * (v(ifp) + v(ifn))
let ifcm_op_v = op1.ifcm_op_v
foreach node gnp gnn gpp gpn vn vp vcm
  let {$node}_op_v = op1.{$node}_op_v
end
foreach node gnp gnn gpp gpn vn vp vcm ifcm
  let wave = $node
  meas tran first avg wave from=35n to=45n
  meas tran last avg wave from=125n to=135n
  let {$node}_res_mv = 1e3 * (first - {$node}_op_v)
  let {$node}_drift_mv = 1e3 * (last - first)
  print {$node}_res_mv {$node}_drift_mv
end

* conversion gain, one DFT bin of the IF over the window against RF's
let vif = v(ifp) - v(ifn)
let ifc = vif * cos(2 * pi * 10e6 * time)
let ifs = vif * sin(2 * pi * 10e6 * time)
let rfc = v(rf) * cos(2 * pi * 2.41e9 * time)
let rfs = v(rf) * sin(2 * pi * 2.41e9 * time)
meas tran ific integ ifc from=35n to=135n
meas tran ifis integ ifs from=35n to=135n
meas tran rfic integ rfc from=35n to=135n
meas tran rfis integ rfs from=35n to=135n
let gain_db = 10 * log10((ific^2 + ifis^2) / (rfic^2 + rfis^2))
print gain_db
.endc
.end
