* ----------------------------------------------------------------------------
* tgate_boot.spice    Transmission gate with bootstrapped NMOS gate
* ----------------------------------------------------------------------------

.subckt tgate_boot a b on on_b vdda vssa w=1

* Helper devices are half the switch width, so w must be 0.84 or more.

* ----------------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------------

* Gate-to-body of xmain, xtrack and xfollow reaches V(a) + vdda while on.
* The inverted channel holds the oxide at Vgs, which stays below vdda.
xmain     a    g     b    vssa sky130_fd_pr__nfet_01v8 w={w} l=0.15
+         ad={0.29*w}    as={0.29*w}    pd={2*(w+0.29)}    ps={2*(w+0.29)}

* PMOS 1:1 with the NMOS, it only helps near the top of the range
xpmos     a    on_b  b    vdda sky130_fd_pr__pfet_01v8 w={w} l=0.15
+         ad={0.29*w}    as={0.29*w}    pd={2*(w+0.29)}    ps={2*(w+0.29)}

* ----------------------------------------------------------------------------
* Bootstrap capacitor
* ----------------------------------------------------------------------------

* One square MIM of 4 unit areas per um of w (16 units, 147 fF nominal at
* w = 4). That is about 8 times the 18 fF on ct and g, so the held Vgs stays
* above 0.82 vdda over 0.45 to 1.15 V.
xcboot    ct   cb    sky130_fd_pr__cap_mim_m3_1 w={4*sqrt(w)} l={4*sqrt(w)}

* PMOS wells on ct and local wiring
cw_ct     ct   vssa  4f
cw_g      g    vssa  2f

* ----------------------------------------------------------------------------
* Charge path, off state
* ----------------------------------------------------------------------------

* xcharge recharges ct between samples, so a 1 um device is ample. Its gate
* sits on g, which shuts it once g is boosted. Body on ct in its own well.
xcharge   vdda g     ct   ct   sky130_fd_pr__pfet_01v8 w=1 l=0.15
+         ad=0.29        as=0.29        pd=2.58            ps=2.58

* bottom plate reset, half width for a sub-ns discharge of cb
xbottom   cb   on_b  vssa vssa sky130_fd_pr__nfet_01v8 w={w/2} l=0.15
+         ad={0.145*w}    as={0.145*w}    pd={w+0.58}        ps={w+0.58}

* ----------------------------------------------------------------------------
* Boost path, on state
* ----------------------------------------------------------------------------

* ct to g, half width to charge the gate within 0.5 ns. Its own gate pgate
* is held at cb, so its Vgs is -vdda. Body on ct in its own well.
xboost    g    pgate ct   ct   sky130_fd_pr__pfet_01v8 w={w/2} l=0.15
+         ad={0.145*w}    as={0.145*w}    pd={w+0.58}        ps={w+0.58}

* cb follows a, half width to lift the capacitor with the gate
xtrack    cb   g     a    vssa sky130_fd_pr__nfet_01v8 w={w/2} l=0.15
+         ad={0.145*w}    as={0.145*w}    pd={w+0.58}        ps={w+0.58}

* pgate is pulled to cb by xkick before g rises, then held there by xfollow
* because xkick alone would leave it a threshold below V(a). Minimum size.
xkick     pgate on   cb   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.12        as=0.12        pd=1.42            ps=1.42
xfollow   pgate g    cb   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+         ad=0.12        as=0.12        pd=1.42            ps=1.42

* pgate release at turn-off, wider than xfollow so it wins the short overlap
xrelease  pgate on   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+         ad=0.29        as=0.29        pd=2.58            ps=2.58

* ----------------------------------------------------------------------------
* Gate pull-down
* ----------------------------------------------------------------------------

* Cascode gate at vdda keeps both devices within vdda while g is boosted.
* Half width turns the switch off in under 0.2 ns.
xcascode  g    vdda  mid  vssa sky130_fd_pr__nfet_01v8 w={w/2} l=0.15
+         ad={0.145*w}    as={0.145*w}    pd={w+0.58}        ps={w+0.58}
xpulldown mid  on_b  vssa vssa sky130_fd_pr__nfet_01v8 w={w/2} l=0.15
+         ad={0.145*w}    as={0.145*w}    pd={w+0.58}        ps={w+0.58}

.ends tgate_boot
