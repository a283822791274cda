* ----------------------------------------------------------------------------
* b2_noise.sp: VN noise of rp_biasgen by source
* ----------------------------------------------------------------------------
* Run: doc/studies/run.sh b2 (seven corners).  Each nz_GROUP_uv is the rms
* of its devices' integrated noise at VN, 1 kHz to 100 MHz; nz_sum_uv adds them
* in power and must equal vn_uvrms.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/rp_biasgen.spice

* fixture IREF mirror, pfet_01v8 W 32 L 1, 1:1
vsupply vdda 0 1.2
iref_ideal ref 0 dc 10u ac 1
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xdut vdda 0 iref vn vp vcm rp_biasgen

.control
op
noise v(vn) iref_ideal dec 20 1k 100meg 1
setplot noise2
let vn_uvrms = 1e6 * onoise_total
let nz_fixture_sq = 0
let nz_fixture_sq = nz_fixture_sq + onoise_total.m.xref.msky130_fd_pr__pfet_01v8^2
let nz_fixture_sq = nz_fixture_sq + onoise_total.m.xout.msky130_fd_pr__pfet_01v8^2
let nz_fixture_uv = 1e6 * sqrt(nz_fixture_sq)
let nz_diode_sq = 0
let nz_diode_sq = nz_diode_sq + onoise_total.m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt^2
let nz_diode_uv = 1e6 * sqrt(nz_diode_sq)
let nz_r1_sq = 0
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_1.x0.rbody^2
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_1.x0.rhead^2
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_2.x0.rbody^2
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_2.x0.rhead^2
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_3.x0.rbody^2
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_3.x0.rhead^2
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_4.x0.rbody^2
let nz_r1_sq = nz_r1_sq + onoise_total_r.xdut.xr1_4.x0.rhead^2
let nz_r1_uv = 1e6 * sqrt(nz_r1_sq)
let nz_r2_sq = 0
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_1.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_1.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_2.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_2.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_3.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_3.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_4.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_4.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_5.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_5.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_6.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_6.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_7.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_7.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_8.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_8.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_9.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_9.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_10.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_10.x0.rhead^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_11.x0.rbody^2
let nz_r2_sq = nz_r2_sq + onoise_total_r.xdut.xr2_11.x0.rhead^2
let nz_r2_uv = 1e6 * sqrt(nz_r2_sq)
let nz_refdiode_sq = 0
let nz_refdiode_sq = nz_refdiode_sq + onoise_total.m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt^2
let nz_refdiode_uv = 1e6 * sqrt(nz_refdiode_sq)
let nz_copy_sq = 0
let nz_copy_sq = nz_copy_sq + onoise_total.m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt^2
let nz_copy_uv = 1e6 * sqrt(nz_copy_sq)
let nz_divider_sq = 0
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_1.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_1.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_2.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_2.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_3.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_3.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_4.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_4.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_5.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_5.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_6.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_6.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_7.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_7.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_8.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_8.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_9.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_9.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_10.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_10.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_11.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_11.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_12.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_12.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_13.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_13.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_14.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_14.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_15.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xra_15.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_1.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_1.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_2.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_2.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_3.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_3.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_4.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_4.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_5.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_5.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_6.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_6.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_7.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_7.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_8.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_8.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_9.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_9.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_10.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_10.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_11.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_11.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_12.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_12.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_13.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_13.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_14.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_14.x0.rhead^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_15.x0.rbody^2
let nz_divider_sq = nz_divider_sq + onoise_total_r.xdut.xrb_15.x0.rhead^2
let nz_divider_uv = 1e6 * sqrt(nz_divider_sq)
let nz_follower_sq = 0
let nz_follower_sq = nz_follower_sq + onoise_total.m.xdut.xf.msky130_fd_pr__nfet_03v3_nvt^2
let nz_follower_uv = 1e6 * sqrt(nz_follower_sq)
let nz_sink_sq = 0
let nz_sink_sq = nz_sink_sq + onoise_total.m.xdut.xns.msky130_fd_pr__nfet_01v8^2
let nz_sink_uv = 1e6 * sqrt(nz_sink_sq)
let nz_vpbranch_sq = 0
let nz_vpbranch_sq = nz_vpbranch_sq + onoise_total.m.xdut.xnp.msky130_fd_pr__nfet_01v8^2
let nz_vpbranch_uv = 1e6 * sqrt(nz_vpbranch_sq)
let nz_filter_sq = 0
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_1.x0.rbody^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_1.x0.rhead^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_2.x0.rbody^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_2.x0.rhead^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_3.x0.rbody^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_3.x0.rhead^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_4.x0.rbody^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_4.x0.rhead^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_5.x0.rbody^2
let nz_filter_sq = nz_filter_sq + onoise_total_r.xdut.xrf_5.x0.rhead^2
let nz_filter_uv = 1e6 * sqrt(nz_filter_sq)
let nz_decap_sq = 0
let nz_decap_sq = nz_decap_sq + onoise_total.m.xdut.xcd1.msky130_fd_pr__nfet_01v8^2
let nz_decap_sq = nz_decap_sq + onoise_total.m.xdut.xcd2.msky130_fd_pr__nfet_01v8^2
let nz_decap_sq = nz_decap_sq + onoise_total.m.xdut.xcd3.msky130_fd_pr__nfet_01v8^2
let nz_decap_sq = nz_decap_sq + onoise_total.m.xdut.xcd4.msky130_fd_pr__nfet_01v8^2
let nz_decap_sq = nz_decap_sq + onoise_total.m.xdut.xcd5.msky130_fd_pr__nfet_01v8^2
let nz_decap_uv = 1e6 * sqrt(nz_decap_sq)
let nz_sum_uv = 1e6 * sqrt(nz_fixture_sq + nz_diode_sq + nz_r1_sq + nz_r2_sq + nz_refdiode_sq + nz_copy_sq + nz_divider_sq + nz_follower_sq + nz_sink_sq + nz_vpbranch_sq + nz_filter_sq + nz_decap_sq)
print vn_uvrms nz_sum_uv
print nz_fixture_uv nz_diode_uv nz_r1_uv nz_r2_uv nz_refdiode_uv nz_copy_uv nz_divider_uv nz_follower_uv nz_sink_uv nz_vpbranch_uv nz_filter_uv nz_decap_uv
.endc
.end
