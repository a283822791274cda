* ----------------------------------------------------------------------------
* b1_op.sp: rp_biasgen branch currents, levels and headroom
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b1 (seven corners).  Headroom is VDS minus vdsat
* of each current source, in mV; a negative figure is a source in triode.
* The sink's headroom is also found by a sweep: a copy of the sink at the
* sink's VGS has its drain swept down from V(VCM), and hr_sink_sweep_mv is
* how far VDS falls before the current is 10 % below its value at V(VCM).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice

* fixture IREF mirror, pfet_01v8 W 32 L 1, 1:1
vsupply vdda 0 1.2
iref_ideal ref 0 dc 10u ac 1
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout out ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
viref out iref 0
vdda_pin vdda vdda_dut 0
xdut vdda_dut 0 iref vn vp vcm rp_biasgen

* quad switch probes, bodies on VCM
xsn vcm vn vcm vcm sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8
xsp vcm vp vcm vcm sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16

* copy of the sink (XNS) for the headroom sweep
xsinkcopy dcopy gcopy 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4
vgcopy gcopy 0 0
vdcopy dcopy 0 0

.control
op
* branch currents, uA
let i_iref_ua    = 1e6 * i(viref)
let i_diode_ua   = 1e6 * @m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
let i_divider_ua = i_iref_ua - i_diode_ua
let i_ref_ua     = 1e6 * @m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[id]
let i_follow_ua  = 1e6 * @m.xdut.xf.msky130_fd_pr__nfet_03v3_nvt[id]
let i_sink_ua    = 1e6 * @m.xdut.xns.msky130_fd_pr__nfet_01v8[id]
let i_vp_ua      = 1e6 * @m.xdut.xnp.msky130_fd_pr__nfet_01v8[id]
let i_vdda_ua    = 1e6 * i(vdda_pin)
let idd_ua       = i_vdda_ua + i_iref_ua
print i_iref_ua i_diode_ua i_divider_ua i_ref_ua i_follow_ua i_sink_ua i_vp_ua i_vdda_ua idd_ua
* levels, V
let vn_v  = v(vn)
let vp_v  = v(vp)
let vcm_v = v(vcm)
let x_v   = v(iref)
let cmr_v = v(xdut.cmr)
let d1_v  = v(xdut.d1)
print vn_v vp_v vcm_v x_v cmr_v d1_v
* headroom, mV
let hr_fixture_mv  = 1e3 * (v(vdda) - v(iref) - abs(@m.xout.msky130_fd_pr__pfet_01v8[vdsat]))
let hr_diode_mv    = 1e3 * (v(iref) - v(vcm) - @m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let hr_copy_mv     = 1e3 * (v(vdda) - v(xdut.d1) - abs(@m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hr_follow_mv   = 1e3 * (v(xdut.d1) - v(vcm) - @m.xdut.xf.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let hr_sink_mv     = 1e3 * (v(vcm) - @m.xdut.xns.msky130_fd_pr__nfet_01v8[vdsat])
let hr_vpsink_mv   = 1e3 * (v(vp) - @m.xdut.xnp.msky130_fd_pr__nfet_01v8[vdsat])
let iref_headroom_mv = 1e3 * (v(vdda) - v(iref))
print hr_fixture_mv hr_diode_mv hr_copy_mv hr_follow_mv hr_sink_mv hr_vpsink_mv iref_headroom_mv
* switch overdrive at rest, mV
let vov_sw_mv  = 1e3 * (v(vn) - v(vcm) - @m.xsn.msky130_fd_pr__nfet_01v8[vth])
let vth_sw_v   = @m.xsn.msky130_fd_pr__nfet_01v8[vth]
let vov_psw_mv = 1e3 * (v(vcm) - v(vp) - abs(@m.xsp.msky130_fd_pr__pfet_01v8_lvt[vth]))
let vth_psw_v  = abs(@m.xsp.msky130_fd_pr__pfet_01v8_lvt[vth])
print vov_sw_mv vth_sw_v vov_psw_mv vth_psw_v
* follower loop small-signal parameters, uS
let gm_follow_us  = 1e6 * @m.xdut.xf.msky130_fd_pr__nfet_03v3_nvt[gm]
let gmb_follow_us = 1e6 * @m.xdut.xf.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let gds_follow_us = 1e6 * @m.xdut.xf.msky130_fd_pr__nfet_03v3_nvt[gds]
let gds_copy_us   = 1e6 * @m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_sink_us    = 1e6 * @m.xdut.xns.msky130_fd_pr__nfet_01v8[gm]
let gds_sink_us   = 1e6 * @m.xdut.xns.msky130_fd_pr__nfet_01v8[gds]
print gm_follow_us gmb_follow_us gds_follow_us gds_copy_us gm_sink_us gds_sink_us

* sink headroom by sweep
let vg_sink = v(xdut.d1)
let vd_sink = v(vcm)
let id_sink = @m.xdut.xns.msky130_fd_pr__nfet_01v8[id]
alter vgcopy dc = vg_sink
dc vdcopy 0 $&vd_sink 0.2m
let id_copy = -i(vdcopy)
let id_top = id_copy[length(id_copy) - 1]
let sink_copy_ratio = id_top / op1.id_sink
let id_knee = 0.9 * id_top
meas dc vds_knee when id_copy = $&id_knee
let hr_sink_sweep_mv = 1e3 * (op1.vd_sink - vds_knee)
print sink_copy_ratio hr_sink_sweep_mv
.endc
.end
