* ----------------------------------------------------------------------------
* s4_ci_timing.sp: CPU time of an extracted switch quad
* ----------------------------------------------------------------------------
.title s4_ci_timing: CPU time of an extracted switch quad
* Case 4: two nfet and two pfet arrays, extracted with RC, as a
* complementary quad on one LO phase: nfets pass RF straight while LO
* is high, pfets cross it while LO is low.
* Netlists: signoff extract signoff/rajprim.toml rp_switch_array
*   rp_switch_array_p40  (build/extracted/, ports D G S B)
* Run: doc/studies/run.sh s4 (tt 27 C); from here, after extraction.
* Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice;
* ngspice 45 expands $PDK_ROOT in .lib.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/extracted/rp_switch_array.spice
.include ../../build/extracted/rp_switch_array_p40.spice

* fixture values
.param vdda=1.2 vcm=0.3 vn=0.75 vp=0.1 flo=2.4e9 fif=10e6
.param tr=25p tlo={1/flo} tpw={1/(2*flo)-tr}
.param arf=0.01 rs=50 rif=1k cif=50f cc=1p rb=20k

* supplies and bias
vdd  vdda 0 {vdda}
vcm  cm   0 {vcm}
vnb  vnb  0 {vn}
vpb  vpb  0 {vp}

* RF, differential, 50 ohm per side
vrfp rsp cm sin(0 {arf} {flo+fif})
vrfn rsn cm sin(0 {-arf} {flo+fif})
rsp  rsp rfp {rs}
rsn  rsn rfn {rs}

* LO drivers, ideal square
vlo1 d1 0 pulse(0 {vdda} 0 {tr} {tr} {tpw} {tlo})
vlo2 d2 0 pulse(0 {vdda} 0 {tr} {tr} {tpw} {tlo})
vlo3 d3 0 pulse(0 {vdda} 0 {tr} {tr} {tpw} {tlo})
vlo4 d4 0 pulse(0 {vdda} 0 {tr} {tr} {tpw} {tlo})

* gate coupling and bias
cc1 d1 g1 {cc}
rb1 g1 vnb {rb}
cc2 d2 g2 {cc}
rb2 g2 vpb {rb}
cc3 d3 g3 {cc}
rb3 g3 vnb {rb}
cc4 d4 g4 {cc}
rb4 g4 vpb {rb}

* quad, D G S B
xn1 rfp g1 ifp 0    rp_switch_array
xp2 rfn g2 ifp vdda rp_switch_array_p40
xn3 rfn g3 ifn 0    rp_switch_array
xp4 rfp g4 ifn vdda rp_switch_array_p40

* IF loads
rlp ifp cm {rif}
clp ifp 0  {cif}
rln ifn cm {rif}
cln ifn 0  {cif}

.control
save v(ifp) v(ifn)
* The tran is bounded by a count of time points, about three times the
* 66,006 it takes.
stop after 200000
tran 2p 125n 0 2p
* A run cut short quits here, so that no figure is read from its waveform
* (1 fs allows for the rounding of the last point).
if time[length(time) - 1] < 125n - 1f
  echo "tran ended short of its stop time 125n"
  quit 1
end
rusage all
* sanity: 10 MHz IF over the last 100 ns
linearize v(ifp) v(ifn)
let vd = v(ifp) - v(ifn)
let w  = time ge 25n
let ph = 2*pi*1e7*time
let re = 2*mean(vd*cos(ph)*w)/mean(w)
let im = 2*mean(vd*sin(ph)*w)/mean(w)
let vif_diff_mv = sqrt(re*re + im*im)*1e3
print vif_diff_mv
.endc
.end
