* ----------------------------------------------------------------------------
* stage.spice    Residue stage: OTA, two capacitor sets, switches
* ----------------------------------------------------------------------------

.include ota.spice
.include capset.spice
.include tgate.spice
.include tgate_boot.spice
.include comparator.spice

.subckt stage vinp vinn vrefp vrefn vcm vcmi ibp ibn
+ a_top a_rst a_fb a_o1 a_o2 a_o3 a_amp a_in a_zero
+ b_top b_rst b_fb b_o1 b_o2 b_o3 b_amp
+ force_en force_val strobe dlat cmref cmout d vdda vssa

* ------------------------------------------------------------------
* Amplifier and comparator
* ------------------------------------------------------------------
xota        sum_p sum_n outp outn vcm ibp ibn cmref cmref_b cmout cmout_b vdda vssa ota
xcmrefinv    cmref vssa vssa vdda vdda cmref_b sky130_fd_sc_hd__inv_1
xcmoutinv    cmout vssa vssa vdda vdda cmout_b sky130_fd_sc_hd__inv_1
xcmp        outp outn strobe q qb vdda vssa comparator

* OTA outputs run to both sets, the comparator and the CMFB
cw_outp     outp vssa 50f
cw_outn     outn vssa 50f
cw_sump     sum_p vssa 20f
cw_sumn     sum_n vssa 20f

* ------------------------------------------------------------------
* Decision: forced in calibration, held through the amplify phase
* ------------------------------------------------------------------
xdmux        q force_val force_en vssa vssa vdda vdda d_eff sky130_fd_sc_hd__mux2_1
xdlatch      d_eff dlat vssa vssa vdda vdda d sky130_fd_sc_hd__dlxtp_1

* DAC select; the zero sample reuses the C1 switches
xdpa         a_amp d a_zero vssa vssa vdda vdda a_dp sky130_fd_sc_hd__a21o_1
xdna         d a_amp vssa vssa vdda vdda a_dn sky130_fd_sc_hd__and2b_1
xdpb         b_amp d vssa vssa vdda vdda b_dp sky130_fd_sc_hd__and2_1
xdnb         d b_amp vssa vssa vdda vdda b_dn sky130_fd_sc_hd__and2b_1

* ------------------------------------------------------------------
* Local drivers for the bootstrapped switches
* ------------------------------------------------------------------
xa_o1_buf    a_o1 vssa vssa vdda vdda a_o1_on sky130_fd_sc_hd__buf_2
xa_o1_inv    a_o1 vssa vssa vdda vdda a_o1_onb sky130_fd_sc_hd__inv_2
xa_o2_buf    a_o2 vssa vssa vdda vdda a_o2_on sky130_fd_sc_hd__buf_2
xa_o2_inv    a_o2 vssa vssa vdda vdda a_o2_onb sky130_fd_sc_hd__inv_2
xa_o3_buf    a_o3 vssa vssa vdda vdda a_o3_on sky130_fd_sc_hd__buf_2
xa_o3_inv    a_o3 vssa vssa vdda vdda a_o3_onb sky130_fd_sc_hd__inv_2
xa_in_buf    a_in vssa vssa vdda vdda a_in_on sky130_fd_sc_hd__buf_2
xa_in_inv    a_in vssa vssa vdda vdda a_in_onb sky130_fd_sc_hd__inv_2
xa_dp_buf    a_dp vssa vssa vdda vdda a_dp_on sky130_fd_sc_hd__buf_2
xa_dp_inv    a_dp vssa vssa vdda vdda a_dp_onb sky130_fd_sc_hd__inv_2
xa_dn_buf    a_dn vssa vssa vdda vdda a_dn_on sky130_fd_sc_hd__buf_2
xa_dn_inv    a_dn vssa vssa vdda vdda a_dn_onb sky130_fd_sc_hd__inv_2
xa_zero_buf  a_zero vssa vssa vdda vdda a_zero_on sky130_fd_sc_hd__buf_2
xa_zero_inv  a_zero vssa vssa vdda vdda a_zero_onb sky130_fd_sc_hd__inv_2
xb_o1_buf    b_o1 vssa vssa vdda vdda b_o1_on sky130_fd_sc_hd__buf_2
xb_o1_inv    b_o1 vssa vssa vdda vdda b_o1_onb sky130_fd_sc_hd__inv_2
xb_o2_buf    b_o2 vssa vssa vdda vdda b_o2_on sky130_fd_sc_hd__buf_2
xb_o2_inv    b_o2 vssa vssa vdda vdda b_o2_onb sky130_fd_sc_hd__inv_2
xb_o3_buf    b_o3 vssa vssa vdda vdda b_o3_on sky130_fd_sc_hd__buf_2
xb_o3_inv    b_o3 vssa vssa vdda vdda b_o3_onb sky130_fd_sc_hd__inv_2
xb_dp_buf    b_dp vssa vssa vdda vdda b_dp_on sky130_fd_sc_hd__buf_2
xb_dp_inv    b_dp vssa vssa vdda vdda b_dp_onb sky130_fd_sc_hd__inv_2
xb_dn_buf    b_dn vssa vssa vdda vdda b_dn_on sky130_fd_sc_hd__buf_2
xb_dn_inv    b_dn vssa vssa vdda vdda b_dn_onb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------
* Set A
* ------------------------------------------------------------------
xcap_a      tp_a tn_a b1p_a b2p_a b3p_a b1n_a b2n_a b3n_a vssa capset

* p side top plate: vcmi while sampling, summing node while amplifying
xtopp_a      tp_a a_top vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp_a       tp_a a_fb sum_p vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
* zero charge on C3 while sampling, on C1 and C2 in reset
xsh3p_a      b3p_a a_top tp_a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh1p_a      b1p_a a_rst tp_a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh2p_a      b2p_a a_rst tp_a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
* p side bottom plates to the output
xo1p_a       outp b1p_a a_o1_on a_o1_onb vdda vssa tgate_boot w=4
xo2p_a       outp b2p_a a_o2_on a_o2_onb vdda vssa tgate_boot w=4
xo3p_a       outp b3p_a a_o3_on a_o3_onb vdda vssa tgate_boot w=2
* p side DAC
xdpp_a       vrefp b1p_a a_dp_on a_dp_onb vdda vssa tgate_boot w=4
xdnp_a       vrefn b1p_a a_dn_on a_dn_onb vdda vssa tgate w=4
* p side input and zero sample
xi1p_a       vinp b1p_a a_in_on a_in_onb vdda vssa tgate_boot w=4
xi2p_a       vinp b2p_a a_in_on a_in_onb vdda vssa tgate_boot w=4
xz2p_a       vrefn b2p_a a_zero_on a_zero_onb vdda vssa tgate w=2

* n side top plate: vcmi while sampling, summing node while amplifying
xtopn_a      tn_a a_top vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn_a       tn_a a_fb sum_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
* zero charge on C3 while sampling, on C1 and C2 in reset
xsh3n_a      b3n_a a_top tn_a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh1n_a      b1n_a a_rst tn_a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh2n_a      b2n_a a_rst tn_a vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
* n side bottom plates to the output
xo1n_a       outn b1n_a a_o1_on a_o1_onb vdda vssa tgate_boot w=4
xo2n_a       outn b2n_a a_o2_on a_o2_onb vdda vssa tgate_boot w=4
xo3n_a       outn b3n_a a_o3_on a_o3_onb vdda vssa tgate_boot w=2
* n side DAC
xdpn_a       vrefn b1n_a a_dp_on a_dp_onb vdda vssa tgate w=4
xdnn_a       vrefp b1n_a a_dn_on a_dn_onb vdda vssa tgate_boot w=4
* n side input and zero sample
xi1n_a       vinn b1n_a a_in_on a_in_onb vdda vssa tgate_boot w=4
xi2n_a       vinn b2n_a a_in_on a_in_onb vdda vssa tgate_boot w=4
xz2n_a       vrefp b2n_a a_zero_on a_zero_onb vdda vssa tgate_boot w=2

* ------------------------------------------------------------------
* Set B
* ------------------------------------------------------------------
xcap_b      tp_b tn_b b1p_b b2p_b b3p_b b1n_b b2n_b b3n_b vssa capset

* p side top plate: vcmi while sampling, summing node while amplifying
xtopp_b      tp_b b_top vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp_b       tp_b b_fb sum_p vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
* zero charge on C3 while sampling, on C1 and C2 in reset
xsh3p_b      b3p_b b_top tp_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh1p_b      b1p_b b_rst tp_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh2p_b      b2p_b b_rst tp_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
* p side bottom plates to the output
xo1p_b       outp b1p_b b_o1_on b_o1_onb vdda vssa tgate_boot w=4
xo2p_b       outp b2p_b b_o2_on b_o2_onb vdda vssa tgate_boot w=4
xo3p_b       outp b3p_b b_o3_on b_o3_onb vdda vssa tgate_boot w=2
* p side DAC
xdpp_b       vrefp b1p_b b_dp_on b_dp_onb vdda vssa tgate_boot w=4
xdnp_b       vrefn b1p_b b_dn_on b_dn_onb vdda vssa tgate w=4

* n side top plate: vcmi while sampling, summing node while amplifying
xtopn_b      tn_b b_top vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn_b       tn_b b_fb sum_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
+            ad=0.58 as=0.58 pd=4.58 ps=4.58
* zero charge on C3 while sampling, on C1 and C2 in reset
xsh3n_b      b3n_b b_top tn_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh1n_b      b1n_b b_rst tn_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
xsh2n_b      b2n_b b_rst tn_b vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+            ad=0.145 as=0.145 pd=1.58 ps=1.58
* n side bottom plates to the output
xo1n_b       outn b1n_b b_o1_on b_o1_onb vdda vssa tgate_boot w=4
xo2n_b       outn b2n_b b_o2_on b_o2_onb vdda vssa tgate_boot w=4
xo3n_b       outn b3n_b b_o3_on b_o3_onb vdda vssa tgate_boot w=2
* n side DAC
xdpn_b       vrefn b1n_b b_dp_on b_dp_onb vdda vssa tgate w=4
xdnn_b       vrefp b1n_b b_dn_on b_dn_onb vdda vssa tgate_boot w=4

.ends stage
