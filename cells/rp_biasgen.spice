* ---------------------------------------------------------------------------
* rp_biasgen.spice: VN, VP and VCM bias generator
* ---------------------------------------------------------------------------
.subckt rp_biasgen VDDA VSSA IREF VN VP VCM

* VN multiplier (rp_dnw_nfet, isolated p-well on VCM)
XMD IREF G VCM VCM sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4

* multiplier divider (rp_polyres).  R1:R2 is 4:11 units of one size, so the
* lift of VGS x 4/11 holds at every resistor corner.
XR1_1 IREF R1_1 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR1_2 R1_1 R1_2 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR1_3 R1_2 R1_3 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR1_4 R1_3 G VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_1 G R2_1 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_2 R2_1 R2_2 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_3 R2_2 R2_3 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_4 R2_3 R2_4 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_5 R2_4 R2_5 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_6 R2_5 R2_6 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_7 R2_6 R2_7 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_8 R2_7 R2_8 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_9 R2_8 R2_9 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_10 R2_9 R2_10 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XR2_11 R2_10 VCM VSSA sky130_fd_pr__res_high_po_0p35 L=20

* follower bias: pfet_01v8_lvt diode into a divider, a 1:5 copy (rp_ccmirror)
XPA Y Y VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=4
XPB D1 Y VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=4 W=40 nf=20

* VCM reference, half of VDDA - VSG (rp_polyres)
XRA_1 Y RA_1 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_2 RA_1 RA_2 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_3 RA_2 RA_3 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_4 RA_3 RA_4 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_5 RA_4 RA_5 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_6 RA_5 RA_6 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_7 RA_6 RA_7 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_8 RA_7 RA_8 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_9 RA_8 RA_9 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_10 RA_9 RA_10 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_11 RA_10 RA_11 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_12 RA_11 RA_12 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_13 RA_12 RA_13 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_14 RA_13 RA_14 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRA_15 RA_14 CMR VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_1 CMR RB_1 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_2 RB_1 RB_2 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_3 RB_2 RB_3 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_4 RB_3 RB_4 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_5 RB_4 RB_5 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_6 RB_5 RB_6 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_7 RB_6 RB_7 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_8 RB_7 RB_8 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_9 RB_8 RB_9 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_10 RB_9 RB_10 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_11 RB_10 RB_11 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_12 RB_11 RB_12 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_13 RB_12 RB_13 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_14 RB_13 RB_14 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRB_15 RB_14 VSSA VSSA sky130_fd_pr__res_high_po_0p35 L=20

* flipped voltage follower (rp_switch_array).  The loop sinks IREF at VCM
* whatever its value, so no sink ratio has to be matched.  It has no Miller
* capacitor: the sink's gate is kept small, so that the loop settles an LO
* restart within 35 ns, and the decoupling on VCM sets the output pole.
XF D1 CMR VCM VSSA sky130_fd_pr__nfet_03v3_nvt L=0.9 W=40 nf=8
XNS VCM D1 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4

* local decoupling (rp_mimcap).  On VCM it takes the quad's LO-rate charge,
* which the follower would otherwise rectify into a shift of VCM; on CMR it
* keeps the follower's gate from following VCM's steps.  Each is drawn as
* units of 22.2 um, because the kit's MIM is at most 30 um on a side.
XCV1 VCM VSSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCV2 VCM VSSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCV3 VCM VSSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCV4 VCM VSSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCR1 CMR VSSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCR2 CMR VSSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* VP: nfet_01v8 held on by VDDA, so VP stays at VSSA through 96 to 166 ohm
XNP VP VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2

* VN filter (rp_polyres) and decoupling (rp_moscap)
XRF_1 IREF RF_1 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRF_2 RF_1 RF_2 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRF_3 RF_2 RF_3 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRF_4 RF_3 RF_4 VSSA sky130_fd_pr__res_high_po_0p35 L=20
XRF_5 RF_4 VN VSSA sky130_fd_pr__res_high_po_0p35 L=20
XCD1 VSSA VN VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=80 nf=10
XCD2 VSSA VN VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=80 nf=10
XCD3 VSSA VN VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=80 nf=10
XCD4 VSSA VN VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=80 nf=10
XCD5 VSSA VN VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=80 nf=10

.ends
