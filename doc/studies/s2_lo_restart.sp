* ----------------------------------------------------------------------------
* s2_lo_restart.sp: switch gate voltage at LO restart
* ----------------------------------------------------------------------------
.title s2_lo_restart: switch gate voltage at LO restart
* Case 2: drivers rest at one level (operating point = settled for any
* hold), then a 2.4 GHz square restarts at 1 ns. Cc = 19 Cg, so
* Cc/(Cc+Cg) = 0.95; Cg = gate charge over the steady +/-0.57 V swing.
* VN from the lvt diode at 10 uA on VCM; VP ideal; Cc, Rb ideal.
* Run: doc/studies/run.sh s2 (seven corners); as written, tt 27 C.
* Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice;
* ngspice 45 expands $PDK_ROOT in .lib.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* plan values
.param vdda=1.2 vcm=0.3 vp=0.1 rb=20k flo=2.4e9 tr=25p trst=1n
.param tlo={1/flo} tpw={1/(2*flo)-tr} vsw=0.57

* supplies and bias
vdd   vdda 0 {vdda}
vcm   cm   0 {vcm}
vpb   vpb  0 {vp}
iref  0 vn 10u
xd    vn vn cm 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=2

* ideal drivers, 20 ps 10-90 edges
* pfet drivers rest high, nfet drivers rest low
vdrp  dp 0 pulse({vdda} 0 {trst} {tr} {tr} {tpw} {tlo})
vdrn  dn 0 pulse(0 {vdda} {trst} {tr} {tr} {tpw} {tlo})

* pfet_01v8 L 0.15 W 40, n-well on VDDA
cc1 dp g1 1p
rb1 g1 vpb {rb}
xp1 cm g1 cm vdda sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16

* pfet_01v8 L 0.15 W 40, n-well on VCM
cc2 dp g2 1p
rb2 g2 vpb {rb}
xp2 cm g2 cm cm   sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16

* fix: pfet_01v8_lvt L 0.35 W 40, n-well on VCM
cc3 dp g3 1p
rb3 g3 vpb {rb}
xp3 cm g3 cm cm   sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16

* nfet_01v8 L 0.15 W 20, body at 0 V
cc4 dn g4 1p
rb4 g4 vn {rb}
xn4 cm g4 cm 0    sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8

* nfet_01v8 L 0.15 W 20, body on VCM
cc5 dn g5 1p
rb5 g5 vn {rb}
xn5 cm g5 cm cm   sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8

* Cg probes: gate ramped over the steady swing
vr    r 0 pwl(0 -1 1n 1 2n 1)
eq1 q1 0 vol='v(vpb)+vsw*v(r)'
vq1 q1 h1 0
xq1 cm h1 cm vdda sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16
eq2 q2 0 vol='v(vpb)+vsw*v(r)'
vq2 q2 h2 0
xq2 cm h2 cm cm   sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16
eq3 q3 0 vol='v(vpb)+vsw*v(r)'
vq3 q3 h3 0
xq3 cm h3 cm cm   sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=16
eq4 q4 0 vol='v(vn)+vsw*v(r)'
vq4 q4 h4 0
xq4 cm h4 cm 0    sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8
eq5 q5 0 vol='v(vn)+vsw*v(r)'
vq5 q5 h5 0
xq5 cm h5 cm cm   sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=8

.control
* Both trans are bounded by one count of time points, about three times
* the 3,151 the restart takes (the gate charge takes 508).
stop after 10000

* gate capacitance, charge over the swing
tran 2p 1n 0 2p
* A run cut short quits here, so that no figure is read from its waveform
* (1 fs allows for the rounding of the last point).
if time[length(time) - 1] < 1n - 1f
  echo "tran ended short of its stop time 1n"
  quit 1
end
foreach k 1 2 3 4 5
  meas tran q$k integ i(vq$k) from=0 to=1n
  let cg$k = q$k/(2*0.57)       $ 2 vsw
  let ccv = 19*cg$k
  alter cc$k = $&ccv
end
let cg_p_std_wvdda_ff = cg1*1e15
let cg_p_std_wvcm_ff  = cg2*1e15
let cg_p_lvt_wvcm_ff  = cg3*1e15
let cg_n_std_b0_ff    = cg4*1e15
let cg_n_std_bvcm_ff  = cg5*1e15
print cg_p_std_wvdda_ff cg_p_std_wvcm_ff cg_p_lvt_wvcm_ff cg_n_std_b0_ff cg_n_std_bvcm_ff

* restart: rest from the operating point, LO from 1 ns
tran 2p 6n 0 2p
if time[length(time) - 1] < 6n - 1f
  echo "tran ended short of its stop time 6n"
  quit 1
end
let vn_v = v(vn)[0]
let vddv = v(vdda)[0]
let vcmv = v(cm)[0]
print vn_v
foreach k 1 2 3 4 5
  meas tran vmax$k max v(g$k)
  meas tran vmin$k min v(g$k)
  meas tran vrest$k find v(g$k) at=0.9n
end
* first-edge coupling ratio
let k_p_std = (vrest1 - vmin1)/vddv
let k_n_std = (vmax4 - vrest4)/vddv
* extremes and oxide voltages; S/D sit at VCM
let vg_p_std_min_v    = vmin1
let vgb_p_std_wvdda_v = vddv - vmin1
let vgb_p_std_wvcm_v  = vcmv - vmin2
let vg_p_lvt_min_v    = vmin3
let vgb_p_lvt_wvcm_v  = vcmv - vmin3
let vg_n_std_max_v    = vmax4
let vgb_n_std_b0_v    = vmax4
let vgs_n_std_b0_v    = vmax4 - vcmv
let vgb_n_std_bvcm_v  = vmax5 - vcmv
print k_p_std k_n_std
print vg_p_std_min_v vgb_p_std_wvdda_v vgb_p_std_wvcm_v
print vg_p_lvt_min_v vgb_p_lvt_wvcm_v
print vg_n_std_max_v vgb_n_std_b0_v vgs_n_std_b0_v vgb_n_std_bvcm_v
.endc
.end
