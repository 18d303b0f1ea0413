* ----------------------------------------------------------------------------
* comparator.spice    StrongARM comparator with forced decision latch
* ----------------------------------------------------------------------------

.subckt comparator inp inn strobe force_en force_val q qb done vdda vssa

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------

* tail
xtail  tail  strobe vssa  vssa sky130_fd_pr__nfet_01v8     w=6   l=0.15
+      ad=1.74  as=1.74  pd=12.58 ps=12.58

* input pair, low Vt for 0.8 V common mode at ss_cold; its area sets the
* offset, about 2.0 mV sigma at ss_cold (the latch pairs add little)
xinp   dip   inp    tail  vssa sky130_fd_pr__nfet_01v8_lvt w=24  l=0.6
+      ad=6.96  as=6.96  pd=48.58 ps=48.58
xinn   din   inn    tail  vssa sky130_fd_pr__nfet_01v8_lvt w=24  l=0.6
+      ad=6.96  as=6.96  pd=48.58 ps=48.58

* regeneration pairs; xp falls when inp is above inn
xlnp   xp    xn     dip   vssa sky130_fd_pr__nfet_01v8     w=4   l=0.3
+      ad=1.16  as=1.16  pd=8.58  ps=8.58
xlnn   xn    xp     din   vssa sky130_fd_pr__nfet_01v8     w=4   l=0.3
+      ad=1.16  as=1.16  pd=8.58  ps=8.58
xlpp   xp    xn     vdda  vdda sky130_fd_pr__pfet_01v8     w=4   l=0.3
+      ad=1.16  as=1.16  pd=8.58  ps=8.58
xlpn   xn    xp     vdda  vdda sky130_fd_pr__pfet_01v8     w=4   l=0.3
+      ad=1.16  as=1.16  pd=8.58  ps=8.58

* precharge
xrxp   xp    strobe vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xrxn   xn    strobe vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdp   dip   strobe vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdn   din   strobe vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------

* The trip point is set near 0.5 V with a weak PMOS, below the metastable
* level of xp and xn, so sp and sn rise only for the side that has lost.
xsp1   sp    xp     vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.3
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
xsp2   sp    xp     vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsn1   sn    xn     vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.3
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
xsn2   sn    xn     vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

* done when either side has lost
xdn1   dnb   sp     dnm   vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xdn2   dnm   sn     vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xdn3   dnb   sp     vssa  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xdn4   dnb   sn     vssa  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xdn5   done  dnb    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xdn6   done  dnb    vssa  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Force decode
* ----------------------------------------------------------------------------

xfr1   free  force_en  vdda vdda sky130_fd_pr__pfet_01v8   w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xfr2   free  force_en  vssa vssa sky130_fd_pr__nfet_01v8   w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xfv1   fvb   force_val vdda vdda sky130_fd_pr__pfet_01v8   w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xfv2   fvb   force_val vssa vssa sky130_fd_pr__nfet_01v8   w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58

* force1 = force_en and force_val, force0 = force_en and not force_val
xf11   f1m   free   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xf12   force1 fvb   f1m   vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xf13   force1 free  vssa  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xf14   force1 fvb   vssa  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xf01   f0m   free   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xf02   force0 force_val f0m vdda sky130_fd_pr__pfet_01v8   w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xf03   force0 free  vssa  vssa sky130_fd_pr__nfet_01v8     w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58
xf04   force0 force_val vssa vssa sky130_fd_pr__nfet_01v8  w=0.5 l=0.15
+      ad=0.15  as=0.15  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Decision latch
* ----------------------------------------------------------------------------

* The latch listens only while the strobe is high, so the precharge at the
* end of a decision cannot move it. setb = not(strobe and (sp and free or
* force1)); resetb likewise with sn and force0.
xsa1   setb  strobe vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa2   sam   sp     vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa3   sam   free   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa4   setb  force1 sam   vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa5   setb  strobe san1  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa6   san1  sp     san2  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa7   san2  free   vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xsa8   san1  force1 vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

xra1   resetb strobe vdda vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xra2   ram   sn     vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xra3   ram   free   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xra4   resetb force0 ram  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xra5   resetb strobe ran1 vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xra6   ran1  sn     ran2  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xra7   ran2  free   vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xra8   ran1  force0 vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

* NAND latch, q = 1 when the output was positive
xq1    q     setb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xq2    q     qb     vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xq3    q     setb   qm    vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xq4    qm    qb     vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqb1   qb    resetb vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqb2   qb    q      vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqb3   qb    resetb qbm   vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58
xqb4   qbm   q      vssa  vssa sky130_fd_pr__nfet_01v8     w=1   l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends comparator
