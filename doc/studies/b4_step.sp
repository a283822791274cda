* ----------------------------------------------------------------------------
* b4_step.sp: VCM follower loop, 1 uA load step
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b4 (ss_cold, tt, ff_hot).  A 1 uA step is drawn
* from VCM at 200 ns with 0.05, 2, 10 and 50 pF on VCM.  dip is the largest
* excursion, ring the overshoot beyond the settled value; both in mV.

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

.control
let loads = vector(4)
let loads[0] = 0.05e-12
let loads[1] = 2e-12
let loads[2] = 10e-12
let loads[3] = 50e-12
let k = 0
while k < 4
  let c = loads[k]
  alter cload = c
  tran 0.2n 1.2u
  meas tran vbefore find v(vcm) at=190n
  meas tran vafter find v(vcm) at=1.19u
  meas tran vlow min v(vcm) from=200n to=1.2u
  meas tran vhigh max v(vcm) from=210n to=1.2u
  let cpf = c * 1e12
  let dip = 1e3 * (vbefore - vlow)
  let ring = 1e3 * (vhigh - vafter)
  let settled = 1e3 * (vbefore - vafter)
  echo "load_pf = $&cpf"
  echo "dip_mv = $&dip"
  echo "ring_mv = $&ring"
  echo "step_mv = $&settled"
  let k = k + 1
end
.endc
.end
