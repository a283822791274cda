* biasop: operating point of rp_biasgen, IREF from the fixture's pfet mirror
* ----------------------------------------------------------------------------
* The fixture's 1:1 pfet_01v8 mirror (W 32 um in 8 fingers, L 1 um) carries an
* ideal fx_iref on its diode side and feeds IREF.  idd_ua counts the VDDA and
* IREF pins.  The probes are the quad's switch sizes, bodies on VCM, with no DC
* across them: nfet_01v8 W 20 L 0.15 (rp_dnw_nfet_w20) gated by VN and
* pfet_01v8_lvt W 40 L 0.35 (rp_switch_array_plvt40) gated by VP.

vsupply vdda 0 {vdd}

* fixture mirror
iref_ideal ref 0 {fx_iref}
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout out ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8

* pin ammeters
vdda_pin vdda vdda_dut 0
viref_pin out iref_dut 0

xdut vdda_dut 0 iref_dut vn vp vcm rp_biasgen

* switch probes
xsn vcm vn vcm vcm sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8
xsp vcm vp vcm vcm sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16

.control
op
let idd_ua           = 1e6 * (i(vdda_pin) + i(viref_pin))
let iref_headroom_mv = 1e3 * (v(vdda) - v(iref_dut))
let vn_v             = v(vn)
let vp_v             = v(vp)
let vcm_v            = v(vcm)
let vov_sw_mv        = 1e3 * (v(vn) - v(vcm) - @m.xsn.msky130_fd_pr__nfet_01v8[vth])
let vov_psw_mv       = 1e3 * (v(vcm) - v(vp) - abs(@m.xsp.msky130_fd_pr__pfet_01v8_lvt[vth]))
let iref_ua          = 1e6 * i(viref_pin)
print idd_ua iref_headroom_mv vn_v vp_v vcm_v vov_sw_mv vov_psw_mv iref_ua
.endc
.end
