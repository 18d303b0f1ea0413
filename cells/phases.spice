* ----------------------------------------------------------------------------
* phases.spice    Switch phases, strobe and CMFB clocks from the clock
* ----------------------------------------------------------------------------

.subckt phases clk w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 d
+ a_top a_rst a_fb a_o1 a_o2 a_o3 a_amp a_in a_zero
+ b_top b_rst b_fb b_o1 b_o2 b_o3 b_amp
+ force_en force_val fast_mode strobe dlat cmref cmout d_out vdda vssa

* ------------------------------------------------------------------
* Clock taps
* ------------------------------------------------------------------
xckin       clk vssa vssa vdda vdda ck0 sky130_fd_sc_hd__buf_2
xckinv      ck0 vssa vssa vdda vdda ck0_n sky130_fd_sc_hd__inv_2

* strobe tap, about 1 ns after the edge
xdly1a      ck0 vssa vssa vdda vdda ck1a sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1b      ck1a vssa vssa vdda vdda ck1 sky130_fd_sc_hd__buf_2
xstrdrv     ck1 vssa vssa vdda vdda strobe sky130_fd_sc_hd__buf_4

* late tap
xdly2a      ck1 vssa vssa vdda vdda ck2a sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2b      ck2a vssa vssa vdda vdda ck2 sky130_fd_sc_hd__clkdlybuf4s50_1

* Gap end. The non-overlap gap comes from a poly RC, because the kit's
* dlygate cells fail BSIM parameter checks at ss and -40 C.
xrgap      ck0 rc3 vssa sky130_fd_pr__res_high_po w=0.35 l=120
xcgap      rc3 vssa sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xgapbuf     rc3 vssa vssa vdda vdda ck3a sky130_fd_sc_hd__buf_1
xgapdrv     ck3a vssa vssa vdda vdda ck3 sky130_fd_sc_hd__buf_2

* CMFB output phase starts about 1.5 ns after the falling edge
xdlyfa      ck0 vssa vssa vdda vdda ckfa sky130_fd_sc_hd__clkdlybuf4s50_1
xdlyfb      ckfa vssa vssa vdda vdda ckf sky130_fd_sc_hd__clkdlybuf4s50_1

* ------------------------------------------------------------------
* Blanking windows and CMFB phases
* ------------------------------------------------------------------
xblke       ck3 ck0 vssa vssa vdda vdda blank_e sky130_fd_sc_hd__and2b_1
xblkl       ck3 ck2 vssa vssa vdda vdda blank_l sky130_fd_sc_hd__and2b_1
xdlatdrv    blank_l vssa vssa vdda vdda dlat sky130_fd_sc_hd__buf_2
xcmrefg     ck0 ck3 vssa vssa vdda vdda cmref sky130_fd_sc_hd__and2_1
xcmoutg     ck0 ckf vssa vssa vdda vdda cmout sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------------
* Word latches, open only while their group is blanked. The word
* changes on the falling edge, half a clock away.
* ------------------------------------------------------------------
xwl_a_top   w0 blank_e vssa vssa vdda vdda wl_a_top sky130_fd_sc_hd__dlxtp_1
xwl_a_rst   w1 blank_l vssa vssa vdda vdda wl_a_rst sky130_fd_sc_hd__dlxtp_1
xwl_a_fb    w2 blank_l vssa vssa vdda vdda wl_a_fb sky130_fd_sc_hd__dlxtp_1
xwl_a_o1    w3 blank_l vssa vssa vdda vdda wl_a_o1 sky130_fd_sc_hd__dlxtp_1
xwl_a_o2    w4 blank_l vssa vssa vdda vdda wl_a_o2 sky130_fd_sc_hd__dlxtp_1
xwl_a_o3    w5 blank_l vssa vssa vdda vdda wl_a_o3 sky130_fd_sc_hd__dlxtp_1
xwl_a_amp   w6 blank_l vssa vssa vdda vdda wl_a_amp sky130_fd_sc_hd__dlxtp_1
xwl_a_in    w7 blank_l vssa vssa vdda vdda wl_a_in sky130_fd_sc_hd__dlxtp_1
xwl_a_zero  w8 blank_l vssa vssa vdda vdda wl_a_zero sky130_fd_sc_hd__dlxtp_1
xwl_b_top   w9 blank_e vssa vssa vdda vdda wl_b_top sky130_fd_sc_hd__dlxtp_1
xwl_b_rst   w10 blank_l vssa vssa vdda vdda wl_b_rst sky130_fd_sc_hd__dlxtp_1
xwl_b_fb    w11 blank_l vssa vssa vdda vdda wl_b_fb sky130_fd_sc_hd__dlxtp_1
xwl_b_o1    w12 blank_l vssa vssa vdda vdda wl_b_o1 sky130_fd_sc_hd__dlxtp_1
xwl_b_o2    w13 blank_l vssa vssa vdda vdda wl_b_o2 sky130_fd_sc_hd__dlxtp_1
xwl_b_o3    w14 blank_l vssa vssa vdda vdda wl_b_o3 sky130_fd_sc_hd__dlxtp_1
xwl_b_amp   w15 blank_l vssa vssa vdda vdda wl_b_amp sky130_fd_sc_hd__dlxtp_1
xwl_force_en w16 blank_l vssa vssa vdda vdda wl_force_en sky130_fd_sc_hd__dlxtp_1
xwl_force_val w17 blank_l vssa vssa vdda vdda wl_force_val sky130_fd_sc_hd__dlxtp_1
xwl_fast_mode w18 blank_l vssa vssa vdda vdda wl_fast_mode sky130_fd_sc_hd__dlxtp_1

* decision to the controller on the falling edge
xdsample    ck0_n d vssa vssa vdda vdda d_out sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------
* Gated phases
* ------------------------------------------------------------------
xg_a_top    blank_e wl_a_top vssa vssa vdda vdda a_top sky130_fd_sc_hd__and2b_1
xg_b_top    blank_e wl_b_top vssa vssa vdda vdda b_top sky130_fd_sc_hd__and2b_1
xg_a_rst    blank_l wl_a_rst vssa vssa vdda vdda a_rst sky130_fd_sc_hd__and2b_1
xg_a_fb     blank_l wl_a_fb vssa vssa vdda vdda a_fb sky130_fd_sc_hd__and2b_1
xg_a_o1     blank_l wl_a_o1 vssa vssa vdda vdda a_o1 sky130_fd_sc_hd__and2b_1
xg_a_o2     blank_l wl_a_o2 vssa vssa vdda vdda a_o2 sky130_fd_sc_hd__and2b_1
xg_a_o3     blank_l wl_a_o3 vssa vssa vdda vdda a_o3 sky130_fd_sc_hd__and2b_1
xg_a_amp    blank_l wl_a_amp vssa vssa vdda vdda a_amp sky130_fd_sc_hd__and2b_1
xg_a_in     blank_l wl_a_in vssa vssa vdda vdda a_in sky130_fd_sc_hd__and2b_1
xg_a_zero   blank_l wl_a_zero vssa vssa vdda vdda a_zero sky130_fd_sc_hd__and2b_1
xg_b_rst    blank_l wl_b_rst vssa vssa vdda vdda b_rst sky130_fd_sc_hd__and2b_1
xg_b_fb     blank_l wl_b_fb vssa vssa vdda vdda b_fb sky130_fd_sc_hd__and2b_1
xg_b_o1     blank_l wl_b_o1 vssa vssa vdda vdda b_o1 sky130_fd_sc_hd__and2b_1
xg_b_o2     blank_l wl_b_o2 vssa vssa vdda vdda b_o2 sky130_fd_sc_hd__and2b_1
xg_b_o3     blank_l wl_b_o3 vssa vssa vdda vdda b_o3 sky130_fd_sc_hd__and2b_1
xg_b_amp    blank_l wl_b_amp vssa vssa vdda vdda b_amp sky130_fd_sc_hd__and2b_1
xo_force_en wl_force_en vssa vssa vdda vdda force_en sky130_fd_sc_hd__buf_1
xo_force_val wl_force_val vssa vssa vdda vdda force_val sky130_fd_sc_hd__buf_1
xo_fast_mode wl_fast_mode vssa vssa vdda vdda fast_mode sky130_fd_sc_hd__buf_1

.ends phases
