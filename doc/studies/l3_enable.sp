* ----------------------------------------------------------------------------
* l3_enable.sp: enable edge on the LO path, first 400 ns
* ----------------------------------------------------------------------------
* The operating point has EN low.  The LO starts at t = 0 and the 1.8 V
* input of EN rises at 1 ns, so times after the edge are times after 1 ns.
* A gate's average is the mean over the LO period that starts at the time
* written.  The nfet gates and VN return over microseconds, and l4 reads
* their settling.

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

* EN low at rest, rising 1 ns after the LO starts
ven enin 0 pwl(0 0 1n 0 1.05n 1.8)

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
foreach node gnp gnn gpp gpn vn vp vcm en enb
  let {$node}_op_v = v($node)
  print {$node}_op_v
end
let ifcm_op_v = 0.5 * (v(ifp) + v(ifn))
print ifcm_op_v

* The tran is bounded by a count of time points, about five times the
* 240,000 that 250 points per LO period give.  The step is a 200th of the
* LO period, so that the linearized grid holds whole periods.
save v(gnp) v(gnn) v(gpp) v(gpn) v(ifp) v(ifn) v(rf) v(vcm) v(vn) v(vp)
save v(en) v(enb) v(enin) v(xda.a) v(xdb.a) v(lop) v(lon) v(vddd)
stop after 1200000
tran 2.0833333p 402n 0 2.0833333p
if time[length(time) - 1] < 402n - 1f
  echo "tran ended short of its stop time 402n"
  quit 1
end

* enable delay from the 1.8 V input at 0.9 V to EN and ENB at 0.6 V
meas tran tin when v(enin)=0.9 rise=1
meas tran ten when v(en)=0.6 rise=1
meas tran tenb when v(enb)=0.6 fall=1
let en_delay_ps = 1e12 * (ten - tin)
let enb_delay_ps = 1e12 * (tenb - tin)
print en_delay_ps enb_delay_ps

* oxide voltage in the 15 ns after the edge, quad and transmission gates
define larger(x, y) (x + y + abs(x - y)) / 2
define stress(g, d, s, b) larger(larger(abs(g - s), abs(g - d)), abs(g - b))
let gnp_drain = v(ifp)
let gpp_drain = v(ifp)
let gnn_drain = v(ifn)
let gpn_drain = v(ifn)
foreach gate gnp gnn gpp gpn
  let oxide = stress(v($gate), {$gate}_drain, v(rf), v(vcm))
  meas tran vox_{$gate}_v max oxide from=0 to=16n
end
let xda_lo = v(lop)
let xdb_lo = v(lon)
foreach side xda xdb
  let lo = {$side}_lo
  let a = v({$side}.a)
  let oxide = stress(v(en), a, lo, 0)
  meas tran vox_{$side}_xtn_v max oxide from=0 to=16n
  let oxide = stress(v(enb), a, lo, v(vddd))
  meas tran vox_{$side}_xtp_v max oxide from=0 to=16n
  let oxide = stress(v(enb), a, 0, 0)
  meas tran vox_{$side}_xpd_v max oxide from=0 to=16n
end
print vox_gnp_v vox_gnn_v vox_gpp_v vox_gpn_v
print vox_xda_xtn_v vox_xda_xtp_v vox_xda_xpd_v vox_xdb_xtn_v vox_xdb_xtp_v vox_xdb_xpd_v

* residue, the mean over the first tenth of the window 35 to 135 ns after
* the edge against the operating point, and drift over that window.  The
* residue is not read over a single LO period, because meas avg starts and
* ends at the samples inside its interval, which moves a gate's mean over
* one period by up to 1 mV.
let ifcm = 0.5 * (v(ifp) + v(ifn))
let ifcm_op_v = op1.ifcm_op_v
foreach node gnp gnn gpp gpn vn vp vcm
  let {$node}_op_v = op1.{$node}_op_v
end
foreach node gnp gnn gpp gpn vn vp vcm ifcm
  let wave = $node
  meas tran first avg wave from=36n to=46n
  meas tran last avg wave from=126n to=136n
  let {$node}_res_mv = 1e3 * (first - {$node}_op_v)
  let {$node}_drift_mv = 1e3 * (last - first)
  print {$node}_res_mv {$node}_drift_mv
end

* VN over one period 100, 200 and 400 ns after the edge, to compare with l4
meas tran vn_100n_v avg v(vn) from=101n to=101.416667n
meas tran vn_200n_v avg v(vn) from=201n to=201.416667n
meas tran vn_400n_v avg v(vn) from=401n to=401.416667n
print vn_100n_v vn_200n_v vn_400n_v

* period averages of the pfet gates, VP and VCM, from running sums
linearize v(gpp) v(gpn) v(vp) v(vcm)
set grid = $curplot
let n = 200
let len = length(time)
let start = time[0, len - 1 - n]
foreach node gpp gpn vp vcm
  let sum = avg(v($node)) * (vector(len) + 1)
  let {$node}_avg = (sum[n, len - 1] - sum[0, len - 1 - n]) / n
end
setplot new
let start = {$grid}.start
setscale start
foreach node gpp gpn vp vcm
  let {$node}_avg = {$grid}.{$node}_avg
  wrdata {$node}_avg.dat {$node}_avg
  echo "settle: {$node}_avg.dat -at 1e-9 -tol 1e-3 -window 100e-9"
end
.endc
.end
