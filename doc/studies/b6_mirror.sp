* ----------------------------------------------------------------------------
* b6_mirror.sp: rejected VCM: source follower with a mirrored sink
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b6 (seven corners).  The second topology tried:
* the chosen VGS multiplier, but VCM held by the nvt follower above a 9:1
* nfet_01v8 sink mirrored from a copy of the diode current, VCMREF from a
* copied current into 160 kohm, and a 400 kohm start-up leak on VCM.  The
* sink's current noise reaches VN through the follower's 1/gm.  The
* decoupling is an ideal 10 pF and the filter 50 kohm.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.subckt mirrorgen vdda vssa iref vn vp vcm
xr1 iref g vssa sky130_fd_pr__res_high_po_0p35 l=80
xr2 g vcm vssa sky130_fd_pr__res_high_po_0p35 l=220
xmd iref g vcm vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xmm y g vcm vcm sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
xpa y y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
xpb b y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
xpc cmr y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4
xrc cmr vssa vssa sky130_fd_pr__res_high_po_0p35 l=160
xf vdda cmr vcm vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2
xnb b b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xns vcm b vssa vssa sky130_fd_pr__nfet_01v8 w=36 l=1 nf=18
xpp vcm vp vp vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xnp vp b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xrs vcm vssa vssa sky130_fd_pr__res_high_po_0p35 l=400
xrf iref vn vssa sky130_fd_pr__res_high_po_0p35 l=50
cdec vn vssa 10p
.ends

vsupply vdda 0 1.2
iref_ideal ref 0 dc 10u ac 1
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xdut vdda 0 iref vn vp vcm mirrorgen
xs vcm vn vcm vcm sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8

.control
op
let vov_sw_mv = 1e3 * (v(vn) - v(vcm) - @m.xs.msky130_fd_pr__nfet_01v8[vth])
let idd_ua    = -1e6 * i(vsupply) - 10
let i_follow_ua = 1e6 * @m.xdut.xf.msky130_fd_pr__nfet_03v3_nvt[id]
let vcm_v = v(vcm)
print vov_sw_mv idd_ua i_follow_ua vcm_v
noise v(vn) iref_ideal dec 20 1k 100meg 1
setplot noise2
let vn_uvrms = 1e6 * onoise_total
let nz_sink_uv = 1e6 * sqrt(onoise_total.m.xdut.xnb.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xns.msky130_fd_pr__nfet_01v8^2)
print vn_uvrms nz_sink_uv
.endc
.end
