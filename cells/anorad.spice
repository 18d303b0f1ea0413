* ----------------------------------------------------------------------------
* anorad.spice    Analog top: stage, bias and phases
* ----------------------------------------------------------------------------

.include stage.spice
.include bias.spice
.include phases.spice

.subckt anorad vinp vinn vrefp vrefn clk w_amp w_in w_zero w_xfer
+ force_en force_val fast d vdda vssa

xbias    vrefp vrefn vcm vcmi ibp ibn fast vdda vssa bias

xphases  clk w_amp w_in w_zero w_xfer done strobe sum_rst dlat
+        a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
+        cmref cmref_b cmout cmout_b vdda vssa phases

xstage   vinp vinn vrefp vrefn vcm vcmi ibp ibn
+        strobe force_en force_val sum_rst dlat a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
+        cmref cmref_b cmout cmout_b d done vdda vssa stage

.ends anorad
