* ----------------------------------------------------------------------------
* l6_enls.sp: rp_enls levels and delays on the LO path
* ----------------------------------------------------------------------------
* Operating points with the 1.8 V input low and high, and with the 1.8 V
* supply and input at 0 V, then a tran with the input rising at 1 ns and
* falling at 16 ns while the LO runs.  Delays run from the input at 0.9 V
* to EN and ENB at 0.6 V.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice
.include ../../cells/rp_lodrv.spice
.include ../../cells/rp_enls.spice
.include ../../cells/rp_quad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-5

.param duty=0.5 v18=1.8 enrest=0 tlo={1/2.4G} edge=20p
.param ramp={edge/0.8} tlow={(1-duty)*tlo-ramp} thigh={duty*tlo-ramp}

* EN input at its rest level, then a pulse from 1 to 16 ns
ven enin 0 pwl(0 {enrest} 1n {enrest} 1.05n 1.8 16n 1.8 16.05n 0)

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
* 1.8 V supply on, input low, then high
op
let en18_low_v = v(en18)
let en_low_v = v(en)
let enb_low_v = v(enb)
print en18_low_v en_low_v enb_low_v
alterparam enrest = 1.8
reset
op
let en18_high_v = v(en18)
let en_high_v = v(en)
let enb_high_v = v(enb)
print en18_high_v en_high_v enb_high_v

* 1.8 V supply and input at 0 V
alterparam enrest = 0
alterparam v18 = 0
reset
op
let en18_off_v = v(en18)
let en_off_v = v(en)
let enb_off_v = v(enb)
let i18_off_na = -1e9 * i(v18)
print en18_off_v en_off_v enb_off_v i18_off_na

* delays and edges with the supply on
alterparam v18 = 1.8
reset
* The tran is bounded by a count of time points, about five times the
* 24,000 that 250 points per LO period give.
stop after 120000
tran 2p 40n 0 2p
if time[length(time) - 1] < 40n - 1f
  echo "tran ended short of its stop time 40n"
  quit 1
end
meas tran tup when v(enin)=0.9 rise=1
meas tran tdown when v(enin)=0.9 fall=1
meas tran en_up when v(en)=0.6 rise=1
meas tran enb_down when v(enb)=0.6 fall=1
meas tran en_down when v(en)=0.6 fall=1 td=16n
meas tran enb_up when v(enb)=0.6 rise=1 td=16n
let en_on_delay_ps = 1e12 * (en_up - tup)
let enb_on_delay_ps = 1e12 * (enb_down - tup)
let en_off_delay_ps = 1e12 * (en_down - tdown)
let enb_off_delay_ps = 1e12 * (enb_up - tdown)
print en_on_delay_ps enb_on_delay_ps en_off_delay_ps enb_off_delay_ps
meas tran en_rise trig v(en) val=0.12 rise=1 targ v(en) val=1.08 rise=1
meas tran enb_fall trig v(enb) val=1.08 fall=1 targ v(enb) val=0.12 fall=1
let en_rise_ps = 1e12 * en_rise
let enb_fall_ps = 1e12 * enb_fall
print en_rise_ps enb_fall_ps
.endc
.end
