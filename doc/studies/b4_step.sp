* ----------------------------------------------------------------------------
* b4_step.sp: VCM follower loop, 1 uA load step
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b4 (seven corners).  A 1 uA step is drawn
* from VCM at 200 ns with 0.05, 2, 10 and 50 pF on VCM, and then with
* 0.05 pF and the restart's load, the bench's 10 pF RF coupling in series
* with the two 1 kohm IF loads in parallel.  Each run writes
* V(VCM) to vcm_K.dat, and the settle: line has run.sh read it with
* tools/settle.tcl, which gives the dip, the ring past the settled value, the
* settled step (all in mV) and the settling time after the step.  Every run
* lasts 6 us, and the reader needs VCM to stay settled for the last 2 us of
* it.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice

* fixture IREF mirror, pfet_01v8 W 32 L 1, 1:1
vsupply vdda 0 1.2
iref_ideal ref 0 dc 10u ac 1
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xdut vdda 0 iref vn vp vcm rp_biasgen
iload vcm 0 pulse(0 1u 200n 1n 1n 1 2)
cload vcm 0 0.05p
rrestart vcm rcnode 500
crestart rcnode 0 1e-18

.control
* Each tran is bounded by a count of time points, about three times the
* 6,014 it takes at every corner.  A run cut short quits, so that no figure
* is read from its waveform (1 fs allows for the rounding of the last point).
stop after 18000
compose loads values 0.05e-12 2e-12 10e-12 50e-12 0.05e-12
compose restarts values 1e-18 1e-18 1e-18 1e-18 10e-12
let k = 0
while k < length(loads)
  let c = loads[k]
  let cr = restarts[k]
  alter cload = c
  alter crestart = cr
  tran 1n 6u 0 1n
  if time[length(time) - 1] < 6u - 1f
    echo "tran ended short of its stop time 6u"
    quit 1
  end
  wrdata vcm_{$&k}.dat v(vcm)
  let cpf = c * 1e12
  let crpf = floor(cr * 1e12 + 0.5)
  echo "load_pf = $&cpf"
  echo "restart_load_pf = $&crpf"
  echo "settle: vcm_{$&k}.dat -at 200e-9 -window 2e-6"
  let k = k + 1
end
.endc
.end
