* ----------------------------------------------------------------------------
* tgate.spice    Low-Vt transmission gate for the signal switches
* ----------------------------------------------------------------------------

.subckt tgate a b on on_b vdda vssa w=4

* The signal switches carry 0.45 to 1.15 V. Regular-Vt gates leave a band
* near 0.8 V where neither device conducts at ss, -40 C and 1.62 V (design
* review R3); the low-Vt pair conducts across the whole range there (switch
* bench), with no boosted node, so nothing in the switch moves but its two
* gates and the channel. w sets the NMOS width; 4 for the capacitor and
* input switches, 2 for the C3 switches that carry one unit.

* NMOS, 2 w: it carries the low half of the range, where the PMOS is weak.
xn   a  on    b  vssa sky130_fd_pr__nfet_01v8_lvt w={2*w} l=0.15
+    ad={0.58*w} as={0.58*w} pd={2*(2*w+0.29)} ps={2*(2*w+0.29)}

* PMOS, 4 w at its least length of 0.35: it carries the top of the range,
* where the NMOS's overdrive runs out. Twice the NMOS width makes up part of
* the lower hole mobility and the longer channel; wider only loads the OTA
* output with more junction.
xp   a  on_b  b  vdda sky130_fd_pr__pfet_01v8_lvt w={4*w} l=0.35
+    ad={1.16*w} as={1.16*w} pd={2*(4*w+0.29)} ps={2*(4*w+0.29)}

.ends tgate
