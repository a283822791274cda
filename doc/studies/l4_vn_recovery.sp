* ----------------------------------------------------------------------------
* l4_vn_recovery.sp: gate averages after the enable edge, microseconds
* ----------------------------------------------------------------------------
* Each gate's average is the mean over the LO period that starts at the time
* written, taken on a grid of 50 points per period.  VN returns with its
* filter's time constant of about 1.4 us, so the run lasts 8 us and each
* node's final value is its last period.  vn_beyond_mv is what the fitted
* tail of VN would still move after that.
* reltol is 1e-4, not the 1e-5 of the 1 mV figures elsewhere, because an
* 8 us run at 1e-5 takes over an hour per corner.  l3 repeats the first
* 400 ns at 1e-5, and its period averages of VN at 100, 200 and 400 ns
* bound the error of this run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice
.include ../../cells/rp_lodrv.spice
.include ../../cells/rp_enls.spice
.include ../../cells/rp_quad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-4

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
foreach node gnp gnn gpp gpn vn vp vcm
  let {$node}_op_v = v($node)
  print {$node}_op_v
end

* The tran is bounded by a count of time points, about three times the
* 1.6 million that 84 points per LO period give.
save v(gnp) v(gnn) v(gpp) v(gpn) v(vn) v(vp) v(vcm)
stop after 5000000
tran 8.333333p 8u
if time[length(time) - 1] < 8u - 1f
  echo "tran ended short of its stop time 8u"
  quit 1
end

* period averages from running sums on a grid of 50 points per period
linearize v(gnp) v(gnn) v(gpp) v(gpn) v(vn) v(vp) v(vcm)
set grid = $curplot
let n = 50
let len = length(time)
let start = time[0, len - 1 - n]
foreach node gnp gnn gpp gpn vn vp vcm
  let sum = avg(v($node)) * (vector(len) + 1)
  let {$node}_avg = (sum[n, len - 1] - sum[0, len - 1 - n]) / n
end

* A new plot takes the start of each period as its scale, so that wrdata
* pairs every average with its own time.
setplot new
let start = {$grid}.start
setscale start
let step = start[1] - start[0]
let last = length(start) - 1
foreach node gnp gnn gpp gpn vn vp vcm
  let {$node}_avg = {$grid}.{$node}_avg
  let {$node}_end_v = {$node}_avg[last]
  let {$node}_shift_mv = 1e3 * ({$node}_end_v - op1.{$node}_op_v)
  let {$node}_100n_v = {$node}_avg[floor(101n / step)]
  let {$node}_200n_v = {$node}_avg[floor(201n / step)]
  let {$node}_400n_v = {$node}_avg[floor(401n / step)]
  print {$node}_end_v {$node}_shift_mv {$node}_100n_v {$node}_200n_v {$node}_400n_v
end

* Only the slow nodes are read for settling.  At 1e-4 the period averages
* of the pfet gates wander by up to 0.9 mV over microseconds at ss -40 C,
* which fails a 1 mV band, and l3 reads the fast nodes at 1e-5.
foreach node gnp gnn vn
  wrdata {$node}_avg.dat {$node}_avg
  echo "settle: {$node}_avg.dat -at 1e-9 -tol 1e-3 -window 1e-6"
end

* VN's tail from its last three microseconds
let d1 = vn_avg[floor(5u / step)] - vn_avg[floor(6u / step)]
let d2 = vn_avg[floor(6u / step)] - vn_avg[floor(7u / step)]
let ratio = d2 / d1
let vn_tail_tau_us = -1 / ln(ratio)
let vn_beyond_mv = 1e3 * d2 * ratio * ratio / (1 - ratio)
print vn_tail_tau_us vn_beyond_mv
.endc
.end
