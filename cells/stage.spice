* ----------------------------------------------------------------------------
* stage.spice    Residue stage: OTA, two capacitor sets, switches
* ----------------------------------------------------------------------------

.include ota.spice
.include capset.spice
.include tgate.spice
.include comparator.spice

.subckt stage vinp vinn vrefp vrefn vcm vcmi ibp ibn
+ strobe force_en force_val sum_rst dlat a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
+ cmref cmref_b cmout cmout_b d done vdda vssa

* ----------------------------------------------------------------------------
* Amplifier and comparator
* ----------------------------------------------------------------------------
xota     sum_p sum_n outp outn vcm ibp ibn cmref cmref_b cmout cmout_b vdda vssa ota
xcmp     outp outn strobe force_en force_val q qb done vdda vssa comparator

* summing nodes held at vcmi in the gap
xsrp     sum_p sum_rst vcmi  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+        ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrn     sum_n sum_rst vcmi  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+        ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Local drivers
* ----------------------------------------------------------------------------
* complements for the transmission gates' PMOS
xa_c1o_b a_c1o    vssa vssa vdda vdda a_c1o_b  sky130_fd_sc_hd__inv_2
xa_c2o_b a_c2o    vssa vssa vdda vdda a_c2o_b  sky130_fd_sc_hd__inv_2
xa_amp_b a_amp    vssa vssa vdda vdda a_amp_b  sky130_fd_sc_hd__inv_2
xb_amp_b b_amp    vssa vssa vdda vdda b_amp_b  sky130_fd_sc_hd__inv_2
xa_in_b  a_in     vssa vssa vdda vdda a_in_b   sky130_fd_sc_hd__inv_2

* DAC select. The decision passes to the DAC only in the gap, so the set
* that amplified keeps its reference until its plates are free, and the
* controller reads the same value on the falling edge.
xdlat    q dlat   vssa vssa vdda vdda d d_b    sky130_fd_sc_hd__dlxbp_1
xa_dp_b  a_dac d a_zero vssa vssa vdda vdda a_dp_b sky130_fd_sc_hd__a21oi_1
xa_dp    a_dp_b   vssa vssa vdda vdda a_dp     sky130_fd_sc_hd__inv_1
xa_dn_b  a_dac d_b vssa vssa vdda vdda a_dn_b  sky130_fd_sc_hd__nand2_1
xa_dn    a_dn_b   vssa vssa vdda vdda a_dn     sky130_fd_sc_hd__inv_1
xb_dp_b  b_amp d  vssa vssa vdda vdda b_dp_b   sky130_fd_sc_hd__nand2_1
xb_dp    b_dp_b   vssa vssa vdda vdda b_dp     sky130_fd_sc_hd__inv_1
xb_dn_b  b_amp d_b vssa vssa vdda vdda b_dn_b  sky130_fd_sc_hd__nand2_1
xb_dn    b_dn_b   vssa vssa vdda vdda b_dn     sky130_fd_sc_hd__inv_1
xa_zr_b  a_zero   vssa vssa vdda vdda a_zero_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Set A
* ----------------------------------------------------------------------------
xcap_a   tp_a tn_a b1p_a b2p_a b3p_a b1n_a b2n_a b3n_a vssa capset

* top plates, plain NMOS at vcmi: 2 um samples in under 1 ns, 4 um keeps
* the feedback pole above 1 GHz
xtsp_a   tp_a  a_top_s vcmi  vssa sky130_fd_pr__nfet_01v8     w=2   l=0.15
+        ad=0.58  as=0.58  pd=4.58  ps=4.58
xtsn_a   tn_a  a_top_s vcmi  vssa sky130_fd_pr__nfet_01v8     w=2   l=0.15
+        ad=0.58  as=0.58  pd=4.58  ps=4.58
xtap_a   tp_a  a_amp   sum_p vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58
xtan_a   tn_a  a_amp   sum_n vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58

* C3 emptied at vcmi while the set samples
xc3sp_a  b3p_a b_amp   vcmi  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+        ad=0.15  as=0.15  pd=1.58  ps=1.58
xc3sn_a  b3n_a b_amp   vcmi  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+        ad=0.15  as=0.15  pd=1.58  ps=1.58

* bottom plates to the output
xc1op_a  outp b1p_a a_c1o a_c1o_b vdda vssa tgate w=4
xc1on_a  outn b1n_a a_c1o a_c1o_b vdda vssa tgate w=4
xc2op_a  outp b2p_a a_c2o a_c2o_b vdda vssa tgate w=4
xc2on_a  outn b2n_a a_c2o a_c2o_b vdda vssa tgate w=4
xc3op_a  outp b3p_a a_amp a_amp_b vdda vssa tgate w=2
xc3on_a  outn b3n_a a_amp a_amp_b vdda vssa tgate w=2

* input
xi1p_a   vinp b1p_a a_in a_in_b vdda vssa tgate w=4
xi2p_a   vinp b2p_a a_in a_in_b vdda vssa tgate w=4
xi1n_a   vinn b1n_a a_in a_in_b vdda vssa tgate w=4
xi2n_a   vinn b2n_a a_in a_in_b vdda vssa tgate w=4

* DAC and zero input: low-Vt PMOS at vrefp keeps 0.3 V of drive at ss_cold,
* plain NMOS at vrefn
xdpp_a   b1p_a a_dp_b  vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35
+        ad=4.64  as=4.64  pd=32.58 ps=32.58
xdnp_a   b1p_a a_dn    vrefn vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58
xdpn_a   b1n_a a_dp    vrefn vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58
xdnn_a   b1n_a a_dn_b  vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35
+        ad=4.64  as=4.64  pd=32.58 ps=32.58
xzp_a    b2p_a a_zero  vrefn vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58
xzn_a    b2n_a a_zero_b vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+        ad=4.64  as=4.64  pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* Set B
* ----------------------------------------------------------------------------
* C2 of set B is on the output in every cycle, so it is wired there.
xcap_b   tp_b tn_b b1p_b outp b3p_b b1n_b outn b3n_b vssa capset

* top plates
xtsp_b   tp_b  b_top_s vcmi  vssa sky130_fd_pr__nfet_01v8     w=2   l=0.15
+        ad=0.58  as=0.58  pd=4.58  ps=4.58
xtsn_b   tn_b  b_top_s vcmi  vssa sky130_fd_pr__nfet_01v8     w=2   l=0.15
+        ad=0.58  as=0.58  pd=4.58  ps=4.58
xtap_b   tp_b  b_amp   sum_p vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58
xtan_b   tn_b  b_amp   sum_n vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58

* C3 emptied at vcmi while the set samples
xc3sp_b  b3p_b a_amp   vcmi  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+        ad=0.15  as=0.15  pd=1.58  ps=1.58
xc3sn_b  b3n_b a_amp   vcmi  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+        ad=0.15  as=0.15  pd=1.58  ps=1.58

* bottom plates to the output
xc1op_b  outp b1p_b a_amp a_amp_b vdda vssa tgate w=4
xc1on_b  outn b1n_b a_amp a_amp_b vdda vssa tgate w=4
xc3op_b  outp b3p_b b_amp b_amp_b vdda vssa tgate w=2
xc3on_b  outn b3n_b b_amp b_amp_b vdda vssa tgate w=2

* DAC
xdpp_b   b1p_b b_dp_b  vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35
+        ad=4.64  as=4.64  pd=32.58 ps=32.58
xdnp_b   b1p_b b_dn    vrefn vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58
xdpn_b   b1n_b b_dp    vrefn vssa sky130_fd_pr__nfet_01v8     w=4   l=0.15
+        ad=1.16  as=1.16  pd=8.58  ps=8.58
xdnn_b   b1n_b b_dn_b  vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35
+        ad=4.64  as=4.64  pd=32.58 ps=32.58

.ends stage
