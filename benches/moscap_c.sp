* moscap_c.sp: gate capacitance of rp_moscap_10p at VGS 0.6 V
* ----------------------------------------------------------------------------
* TOP is held at 0.6 V by a source with 1 V of AC and BOT is grounded, so
* the gate capacitance is Im(I) / (2 pi f).  The hand value is Cox W L over
* the 50 gates of 8 x 4 um, with Cox from the model's toxe of 4.148 nm.
* Run from benches/, whose .spiceinit sets hsa mode and one thread:
*     ngspice -b moscap_c.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/rp_moscap_10p.spice
.temp 27

xcap top 0 rp_moscap_10p
vtop top 0 dc 0.6 ac 1

.control
ac lin 1 1meg 1meg
let c_sim_pf  = -imag(i(vtop)) / (2 * pi * real(frequency)) * 1e12
let c_hand_pf = 3.9 * 8.854e-12 / 4.148e-9 * 8 * 4 * 50
print c_sim_pf c_hand_pf
.endc
.end
