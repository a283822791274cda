* ----------------------------------------------------------------------------
* s3_iref_headroom.sp: VN diode voltage and IREF headroom
* ----------------------------------------------------------------------------
.title s3_iref_headroom: VN diode voltage and IREF headroom
* Case 3: nfet_01v8_lvt diode W 4 (nf 2) L 0.5 at 10 uA, source on VCM
* 0.3 or 0.45 V, body on 0 V or on its source; then the same diode fed
* by a 1:1 pfet_01v8 L 1 mirror on VDDA, W 8 and W 32.
* Run: doc/studies/run.sh s3 (seven corners); as written, tt 27 C.
* Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice;
* ngspice 45 expands $PDK_ROOT in .lib.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param vdda=1.2 iref=10u

* supplies
vdd  vdda 0 {vdda}
vc1  cm1  0 0.30
vc2  cm2  0 0.45

* ideal 10 uA, body on 0 V
i1   0 r1 {iref}
xd1  r1 r1 cm1 0   sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2
i2   0 r2 {iref}
xd2  r2 r2 cm2 0   sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2

* ideal 10 uA, body on source
i3   0 r3 {iref}
xd3  r3 r3 cm1 cm1 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2
i4   0 r4 {iref}
xd4  r4 r4 cm2 cm2 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2

* pfet mirror W 8 L 1, 1:1
ia   pga 0 {iref}
xra  pga pga vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2
vm5  vdda s5 0
xo5  r5 pga s5 vdda    sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2
xd5  r5 r5 cm1 0       sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2
vm6  vdda s6 0
xo6  r6 pga s6 vdda    sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2
xd6  r6 r6 cm2 0       sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2

* pfet mirror W 32 L 1, 1:1
ib   pgb 0 {iref}
xrb  pgb pgb vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
vm7  vdda s7 0
xo7  r7 pgb s7 vdda    sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xd7  r7 r7 cm1 0       sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2
vm8  vdda s8 0
xo8  r8 pgb s8 vdda    sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xd8  r8 r8 cm2 0       sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2

.control
op
* diode VGS and headroom, V
let vgs_b0_cm030_v  = v(r1) - v(cm1)
let vgs_b0_cm045_v  = v(r2) - v(cm2)
let vgs_bs_cm030_v  = v(r3) - v(cm1)
let vgs_bs_cm045_v  = v(r4) - v(cm2)
let hr_b0_cm030_v   = v(vdda) - v(r1)
let hr_b0_cm045_v   = v(vdda) - v(r2)
let hr_bs_cm030_v   = v(vdda) - v(r3)
let hr_bs_cm045_v   = v(vdda) - v(r4)
print vgs_b0_cm030_v vgs_b0_cm045_v vgs_bs_cm030_v vgs_bs_cm045_v
print hr_b0_cm030_v hr_b0_cm045_v hr_bs_cm030_v hr_bs_cm045_v
* mirrors: reference VSG, vdsat, diode current
let vsg_ref_w8_v   = v(vdda) - v(pga)
let vsg_ref_w32_v  = v(vdda) - v(pgb)
let vdsat_w8_v     = @m.xra.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_w32_v    = @m.xrb.msky130_fd_pr__pfet_01v8[vdsat]
let id_w8_cm030_ua  = i(vm5)*1e6
let id_w8_cm045_ua  = i(vm6)*1e6
let id_w32_cm030_ua = i(vm7)*1e6
let id_w32_cm045_ua = i(vm8)*1e6
let vsd_w8_cm030_v  = v(vdda) - v(r5)
let vsd_w8_cm045_v  = v(vdda) - v(r6)
let vsd_w32_cm030_v = v(vdda) - v(r7)
let vsd_w32_cm045_v = v(vdda) - v(r8)
print vsg_ref_w8_v vsg_ref_w32_v vdsat_w8_v vdsat_w32_v
print id_w8_cm030_ua id_w8_cm045_ua id_w32_cm030_ua id_w32_cm045_ua
print vsd_w8_cm030_v vsd_w8_cm045_v vsd_w32_cm030_v vsd_w32_cm045_v
.endc
.end
