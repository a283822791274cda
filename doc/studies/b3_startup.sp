* ----------------------------------------------------------------------------
* b3_startup.sp: rp_biasgen start-up from a supply ramp
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b3 (ss_cold, tt, ff_hot by default).  VDDA and the
* reference ramp from 0 in 1 us; after 20 us VCM, VN and VP are held against the
* operating point (the sources' dc values).  They agree if the generator
* starts.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice

vsupply vdda 0 dc 1.2 pwl(0 0 1u 1.2)
iref_ideal ref 0 dc 10u pwl(0 0 1u 10u)
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xdut vdda 0 iref vn vp vcm rp_biasgen

.control
op
let vcm_op = v(vcm)
let vn_op = v(vn)
let vp_op = v(vp)
* The tran is bounded by a count of time points, about three times the
* 4,014 it takes at every corner.
stop after 12000
tran 5n 20u uic
* A run cut short quits here, so that no figure is read from its waveform
* (1 fs allows for the rounding of the last point).
if time[length(time) - 1] < 20u - 1f
  echo "tran ended short of its stop time 20u"
  quit 1
end
meas tran vcm_up find v(vcm) at=20u
meas tran vn_up find v(vn) at=20u
meas tran vp_up find v(vp) at=20u
setplot op1
let startup_vcm_mv = 1e3 * (tran1.vcm_up - vcm_op)
let startup_vn_mv = 1e3 * (tran1.vn_up - vn_op)
let startup_vp_mv = 1e3 * (tran1.vp_up - vp_op)
print vcm_op vn_op vp_op startup_vcm_mv startup_vn_mv startup_vp_mv
.endc
.end
