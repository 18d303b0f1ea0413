* ----------------------------------------------------------------------------
* capset.spice    One capacitor set, unit MIM capacitors
* ----------------------------------------------------------------------------
* Written by scripts/gen_capset.tcl; every unit is its own instance so that
* mismatch is drawn per unit. The capm plate (c0) is the top plate.

.subckt capset tp tn b1p b2p b3p b1n b2n b3n vssa

* c1p, 43 units
xc1p_01  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_02  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_03  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_04  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_05  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_06  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_07  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_08  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_09  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_10  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_11  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_12  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_13  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_14  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_15  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_16  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_17  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_18  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_19  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_20  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_21  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_22  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_23  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_24  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_25  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_26  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_27  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_28  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_29  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_30  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_31  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_32  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_33  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_34  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_35  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_36  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_37  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_38  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_39  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_40  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_41  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_42  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p_43  tp   b1p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* c2p, 43 units
xc2p_01  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_02  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_03  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_04  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_05  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_06  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_07  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_08  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_09  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_10  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_11  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_12  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_13  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_14  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_15  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_16  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_17  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_18  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_19  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_20  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_21  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_22  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_23  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_24  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_25  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_26  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_27  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_28  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_29  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_30  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_31  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_32  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_33  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_34  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_35  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_36  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_37  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_38  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_39  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_40  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_41  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_42  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2p_43  tp   b2p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* c3p, 3 units
xc3p_01  tp   b3p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3p_02  tp   b3p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3p_03  tp   b3p  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* c1n, 43 units
xc1n_01  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_02  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_03  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_04  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_05  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_06  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_07  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_08  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_09  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_10  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_11  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_12  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_13  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_14  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_15  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_16  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_17  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_18  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_19  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_20  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_21  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_22  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_23  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_24  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_25  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_26  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_27  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_28  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_29  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_30  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_31  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_32  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_33  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_34  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_35  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_36  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_37  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_38  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_39  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_40  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_41  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_42  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1n_43  tn   b1n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* c2n, 43 units
xc2n_01  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_02  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_03  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_04  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_05  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_06  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_07  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_08  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_09  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_10  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_11  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_12  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_13  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_14  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_15  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_16  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_17  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_18  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_19  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_20  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_21  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_22  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_23  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_24  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_25  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_26  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_27  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_28  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_29  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_30  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_31  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_32  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_33  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_34  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_35  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_36  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_37  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_38  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_39  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_40  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_41  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_42  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2n_43  tn   b2n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* c3n, 3 units
xc3n_01  tn   b3n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3n_02  tn   b3n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3n_03  tn   b3n  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends capset
