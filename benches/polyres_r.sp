* polyres_r.sp: resistance of rp_polyres_20k at tt, 27 C
* ----------------------------------------------------------------------------
* R1 is held at 1 V with R2 and B grounded, so R = 1 V / I.  The hand value
* takes the kit's res_high_po model at tt: a 325 ohm/sq body of length
* l + 0.247 um and width w - 0.001 um with its temperature coefficients
* about 30 C, and one head of 345.83 ohm um / (width + 0.1558 um), for each
* of the 4 segments of 0.69 x 9.5 um.
* Run from benches/, whose .spiceinit sets hsa mode and one thread:
*     ngspice -b polyres_r.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rp_polyres_20k.spice
.temp 27

xres r1 0 0 rp_polyres_20k
vr1 r1 0 dc 1

.control
op
let r_sim_ohm  = -1 / i(vr1)
let width      = 0.69 - 0.001
let head       = 345.8312 / (width + 0.1558)
let body       = 325 * (9.5 + 0.247) / width
let tempco     = 1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30)^2
let r_hand_ohm = 4 * (head + body * tempco)
print r_sim_ohm r_hand_ohm
.endc
.end
