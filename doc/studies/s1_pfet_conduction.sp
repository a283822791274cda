* ----------------------------------------------------------------------------
* s1_pfet_conduction.sp: switch conductance at the LO peak
* ----------------------------------------------------------------------------
.title s1_pfet_conduction: switch conductance at the LO peak
* Case 1: S/D at VCM +/- vds/2, gate at the plan's LO peak; g = I/vds.
* Run: doc/studies/run.sh s1 (tt, ss_cold); as written, tt 27 C.
* Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice;
* ngspice 45 expands $PDK_ROOT in .lib.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* plan values
.param vdda=1.2 vcm=0.3 vp=0.1 vn=0.75 vlo=0.6 vds=0.01

* supplies and bias
vwell  nw   0 {vdda}
vcmw   cmw  0 {vcm}
vgp    gp   0 {vp-vlo}
vgn    gn   0 {vn+vlo}

* pfet_01v8 L 0.15 W 40, n-well on VDDA
va1 a1 0 {vcm+vds/2}
vb1 b1 0 {vcm-vds/2}
xp1 a1 gp b1 nw  sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16

* pfet_01v8 L 0.15 W 40, n-well on VCM
va2 a2 0 {vcm+vds/2}
vb2 b2 0 {vcm-vds/2}
xp2 a2 gp b2 cmw sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16

* fix: pfet_01v8_lvt L 0.35 W 40, n-well on VCM
va3 a3 0 {vcm+vds/2}
vb3 b3 0 {vcm-vds/2}
xp3 a3 gp b3 cmw sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16

* fix, n-well on VDDA (reference)
va4 a4 0 {vcm+vds/2}
vb4 b4 0 {vcm-vds/2}
xp4 a4 gp b4 nw  sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16

* nfet_01v8 L 0.15 W 20, body at 0 V
va5 a5 0 {vcm+vds/2}
vb5 b5 0 {vcm-vds/2}
xn1 a5 gn b5 0   sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8

.control
op
* conductance, uS
let gp_std_wvdda = -i(va1)/0.01*1e6
let gp_std_wvcm  = -i(va2)/0.01*1e6
let gp_lvt_wvcm  = -i(va3)/0.01*1e6
let gp_lvt_wvdda = -i(va4)/0.01*1e6
let gn_std       = -i(va5)/0.01*1e6
* threshold voltage, V
let vth_p_std_wvdda = @m.xp1.msky130_fd_pr__pfet_01v8[vth]
let vth_p_std_wvcm  = @m.xp2.msky130_fd_pr__pfet_01v8[vth]
let vth_p_lvt_wvcm  = @m.xp3.msky130_fd_pr__pfet_01v8_lvt[vth]
let vth_p_lvt_wvdda = @m.xp4.msky130_fd_pr__pfet_01v8_lvt[vth]
let vth_n_std       = @m.xn1.msky130_fd_pr__nfet_01v8[vth]
* pfet over nfet
let ratio_std_wvdda = gp_std_wvdda/gn_std
let ratio_std_wvcm  = gp_std_wvcm/gn_std
let ratio_lvt_wvcm  = gp_lvt_wvcm/gn_std
let ratio_lvt_wvdda = gp_lvt_wvdda/gn_std
print gp_std_wvdda gp_std_wvcm gp_lvt_wvcm gp_lvt_wvdda gn_std
print vth_p_std_wvdda vth_p_std_wvcm vth_p_lvt_wvcm vth_p_lvt_wvdda vth_n_std
print ratio_std_wvdda ratio_std_wvcm ratio_lvt_wvcm ratio_lvt_wvdda
.endc
.end
