* noise: integrated VN noise of rp_biasgen, 1 kHz to 100 MHz
* ----------------------------------------------------------------------------
* IREF comes from the fixture's pfet mirror, so its noise is counted.  The
* ideal source on the mirror's diode side is the noise input and carries no
* noise of its own.

vsupply vdda 0 {vdd}

* fixture mirror
iref_ideal ref 0 dc {fx_iref} ac 1
xref ref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8
xout iref ref vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8

xdut vdda 0 iref vn vp vcm rp_biasgen

.control
op
noise v(vn) iref_ideal dec 20 1k 100meg
setplot noise2
let vn_uvrms = 1e6 * onoise_total
print vn_uvrms
.endc
.end
