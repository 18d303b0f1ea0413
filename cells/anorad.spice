* ----------------------------------------------------------------------------
* anorad.spice    Analog top: stage, bias and phases
* ----------------------------------------------------------------------------

.include stage.spice
.include bias.spice
.include phases.spice

.subckt anorad vinp vinn vrefp vrefn clk
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18
+ d_out vdda vssa

xbias    vrefp vrefn vcm vcmi ibp ibn fast_mode vdda vssa bias

xphases  clk w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 d
+        a_top a_rst a_fb a_o1 a_o2 a_o3 a_amp a_in a_zero
+        b_top b_rst b_fb b_o1 b_o2 b_o3 b_amp
+        force_en force_val fast_mode strobe dlat cmref cmout d_out vdda vssa phases

xstage   vinp vinn vrefp vrefn vcm vcmi ibp ibn
+        a_top a_rst a_fb a_o1 a_o2 a_o3 a_amp a_in a_zero
+        b_top b_rst b_fb b_o1 b_o2 b_o3 b_amp
+        force_en force_val strobe dlat cmref cmout d vdda vssa stage

.ends anorad
