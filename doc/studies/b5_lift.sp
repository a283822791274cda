* ----------------------------------------------------------------------------
* b5_lift.sp: rejected VN: lvt diode lifted by a series resistor
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b5 (seven corners).  The first topology tried:
* the fixture's 10 uA through a res_high_po lift into an nfet_01v8_lvt diode,
* source and body on VCM, held at 0.25 V by an ideal source.  The lift moves
* with the resistor corner, which is high at ss and low at ff, where the
* diode's own error already has the same sign.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vsupply vdda 0 1.2
iref_ideal ref 0 10u
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
vcm vcm 0 0.25

* W 32 diode with a 19 kohm lift
xout1 x1 ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xr1 x1 d1 0 sky130_fd_pr__res_high_po_0p69 l=40
xd1 d1 d1 vcm vcm sky130_fd_pr__nfet_01v8_lvt l=0.5 w=32 nf=8
xs1 vcm x1 vcm vcm sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8

* W 4 diode, no lift
xout2 x2 ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xd2 x2 x2 vcm vcm sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2
xs2 vcm x2 vcm vcm sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8

.control
op
let vov_lift_mv = 1e3 * (v(x1) - v(vcm) - @m.xs1.msky130_fd_pr__nfet_01v8[vth])
let vov_raw_mv  = 1e3 * (v(x2) - v(vcm) - @m.xs2.msky130_fd_pr__nfet_01v8[vth])
let hr_lift_mv  = 1e3 * (v(vdda) - v(x1))
print vov_lift_mv vov_raw_mv hr_lift_mv
.endc
.end
