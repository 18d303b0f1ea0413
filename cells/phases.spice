* ----------------------------------------------------------------------------
* phases.spice    Switch phases, strobe and CMFB clocks
* ----------------------------------------------------------------------------

.subckt phases clk w_amp w_in w_zero w_xfer done strobe sum_rst dlat
+ a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
+ cmref cmref_b cmout cmout_b vdda vssa

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
xck      clk      vssa vssa vdda vdda ck       sky130_fd_sc_hd__buf_2
xckb     ck       vssa vssa vdda vdda ckb      sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Release: the decision or the time-out, cleared while the clock is low
* ----------------------------------------------------------------------------
xrset    done tmo vssa vssa vdda vdda rset     sky130_fd_sc_hd__or2_1
xrel     ckb relb vssa vssa vdda vdda rel      sky130_fd_sc_hd__nor2_1
xrelb    rset rel vssa vssa vdda vdda relb     sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* A delay cell behind the early group, so the sampling set's top plate is
* open before the comparator kicks the output. It falls at the release.
* The undelayed clock is in the gate too: at the falling edge rel clears
* before ckd falls, and without ck the strobe would pulse there.
xckd     ck       vssa vssa vdda vdda ckd      sky130_fd_sc_hd__clkdlybuf4s50_1
xstg     rel ck ckd vssa vssa vdda vdda strg   sky130_fd_sc_hd__and3b_1
xstr     strg     vssa vssa vdda vdda strobe   sky130_fd_sc_hd__buf_2

* time-out about 10 ns after the strobe, RC 15 ns
xrtmo    strobe tm vssa sky130_fd_pr__res_high_po w=0.35 l=150
xctmo    tm vssa       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xtmo     tm       vssa vssa vdda vdda tmo      sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Non-overlap gap
* ----------------------------------------------------------------------------
* About 8 ns at tt from a poly RC, because the kit's dlygate cells fail BSIM
* parameter checks at ss and -40 C.
xrgap    rel gp   vssa sky130_fd_pr__res_high_po w=0.35 l=120
xcgap    gp vssa       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xgap     gp       vssa vssa vdda vdda gap_rc   sky130_fd_sc_hd__buf_1
xgapd1   gap_rc   vssa vssa vdda vdda gap_d1   sky130_fd_sc_hd__clkdlybuf4s50_1
xgapd2   gap_d1   vssa vssa vdda vdda gap_end  sky130_fd_sc_hd__buf_1

* The summing nodes are held at vcmi from a delay cell after the release,
* when the amplifying set's top plates are open, until a delay cell and a
* buffer before the gap ends, so no charge left by the comparator's kick
* reaches the next residue and the new set's plates move only after they
* are free.
xreld    rel      vssa vssa vdda vdda rel_d    sky130_fd_sc_hd__clkdlybuf4s50_1
xsrst    gap_rc rel_d vssa vssa vdda vdda sum_rst sky130_fd_sc_hd__and2b_1

* early blanking from the edge, late blanking from the release
xble     gap_end ck  vssa vssa vdda vdda blank_e sky130_fd_sc_hd__and2b_1
xbll     gap_end rel vssa vssa vdda vdda blank_l sky130_fd_sc_hd__and2b_1

* ----------------------------------------------------------------------------
* Word
* ----------------------------------------------------------------------------
* Only the set that amplifies changes every cycle, so only that bit is held.
* The controller keeps in, zero and xfer for two words, and each gate below
* masks them in the cycles where they change.
xlat     w_amp blank_l vssa vssa vdda vdda amp amp_b sky130_fd_sc_hd__dlxbp_1
xinb     w_in     vssa vssa vdda vdda in_b     sky130_fd_sc_hd__inv_1
xzerob   w_zero   vssa vssa vdda vdda zero_b   sky130_fd_sc_hd__inv_1
xsout    w_in w_zero vssa vssa vdda vdda s_out sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* sampling top plates, early group
xatops   amp   blank_e vssa vssa vdda vdda a_top_s sky130_fd_sc_hd__nor2_1
xbtops   amp_b blank_e vssa vssa vdda vdda b_top_s sky130_fd_sc_hd__nor2_1

* amplifying set, late group
xaamp    amp_b blank_l vssa vssa vdda vdda a_amp   sky130_fd_sc_hd__nor2_1
xbamp    amp   blank_l vssa vssa vdda vdda b_amp   sky130_fd_sc_hd__nor2_1
xadac    amp_b w_xfer blank_l vssa vssa vdda vdda a_dac sky130_fd_sc_hd__nor3_1

* set A's sources while it samples
xain     amp in_b blank_l   vssa vssa vdda vdda a_in   sky130_fd_sc_hd__nor3_1
xazero   amp zero_b blank_l vssa vssa vdda vdda a_zero sky130_fd_sc_hd__nor3_1

* A's C2 on the output while it samples the output or amplifies
xc2m     amp s_out   vssa vssa vdda vdda c2m     sky130_fd_sc_hd__nor2_1
xac2o    c2m blank_l vssa vssa vdda vdda a_c2o   sky130_fd_sc_hd__nor2_1

* A's C1 on the output while it samples the output or transfers
xc1m     s_out w_xfer amp vssa vssa vdda vdda c1m sky130_fd_sc_hd__mux2i_1
xac1o    c1m blank_l vssa vssa vdda vdda a_c1o   sky130_fd_sc_hd__nor2_1

* decision latch of the DAC, open only in the gap
xdlat    blank_l  vssa vssa vdda vdda dlat     sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* CMFB clocks
* ----------------------------------------------------------------------------
* The refresh capacitors meet the outputs only during the gap. The refresh
* phase starts a delay cell after the gap ends, so the two never overlap.
xcmo     blank_l  vssa vssa vdda vdda cmout    sky130_fd_sc_hd__buf_1
xcmob    blank_l  vssa vssa vdda vdda cmout_b  sky130_fd_sc_hd__inv_1
xcmrd    blank_e  vssa vssa vdda vdda cmrd     sky130_fd_sc_hd__clkdlybuf4s50_1
xcmrb    cmrd     vssa vssa vdda vdda cmref_b  sky130_fd_sc_hd__buf_1
xcmr     cmref_b  vssa vssa vdda vdda cmref    sky130_fd_sc_hd__inv_1

.ends phases
