* ----------------------------------------------------------------------------
* b7_vn_tau.sp: VN decoupling at VN's level and VN's time constant
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b7 (seven corners).  An AC current into VN at
* 10 kHz gives the admittance Y there, so c_vn_pf = Im(Y) / (2 pi f) is the
* decoupling at VN's own level and r_vn_kohm = 1 / Re(Y) the resistance it
* discharges through.  tau_rc_us is their product.  At 10 Hz nearly all the
* AC current flows through the filter, which splits r_vn_kohm into the
* filter's own r_filter_kohm and the drive at X, r_x_kohm.  tau_step_us is measured directly: 10 fC is put on VN in 10 ns
* and the time is taken until the excursion has fallen to 1/e.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice

* fixture IREF mirror, pfet_01v8 W 32 L 1, 1:1
vsupply vdda 0 1.2
iref_ideal ref 0 dc 10u
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xdut vdda 0 iref vn vp vcm rp_biasgen
ivn 0 vn dc 0 ac 1 pulse(0 1u 100n 0.1n 0.1n 9.9n 1)

.control
op
let vn_v = v(vn)
print vn_v

* admittance at VN
ac lin 1 10k 10k
let y = 1 / v(vn)
let c_vn_pf = imag(y) / (2 * pi * real(frequency)) * 1e12
let r_vn_kohm = 1e-3 / real(y)
let tau_rc_us = 1e-3 * c_vn_pf * r_vn_kohm
print c_vn_pf r_vn_kohm tau_rc_us

* filter and drive at X
ac lin 1 10 10
let r_filter_kohm = 1e-3 * real(v(vn) - v(iref))
let r_x_kohm = 1e-3 * real(v(iref))
print r_filter_kohm r_x_kohm

* decay of a charge step, bounded by a count of time points about three
* times the 2,034 it takes at every corner
stop after 6000
tran 5n 10u 0 5n
* A run cut short quits here, so that no figure is read from its waveform
* (1 fs allows for the rounding of the last point).
if time[length(time) - 1] < 10u - 1f
  echo "tran ended short of its stop time 10u"
  quit 1
end
let excursion = v(vn) - op1.vn_v
meas tran peak max excursion from=100n to=200n
let tail = peak / exp(1)
meas tran t_tail when excursion = $&tail fall=1
let tau_step_us = 1e6 * (t_tail - 110e-9)
print tau_step_us
.endc
.end
