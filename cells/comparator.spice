* ----------------------------------------------------------------------------
* comparator.spice    StrongARM comparator with SR output latch
* ----------------------------------------------------------------------------

.subckt comparator inp inn strobe q qb vdda vssa

* tail
xtail  tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, low Vt for 0.8 V common mode at ss_cold; area for 2 mV sigma
xinp   dip inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5
+      ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn   din inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5
+      ad=3.48 as=3.48 pd=24.58 ps=24.58

* regenerative pair
xlnp   xp xn dip vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn   xn xp din vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp   xp xn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn   xn xp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of outputs and pair drains while strobe is low
xrxp   xp strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xrxn   xn strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp   dip strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn   din strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers, equal load on xp and xn in every latch state
xbp1   sp xp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2   sp xp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.15 as=0.15 pd=1.58 ps=1.58
xbn1   sn xn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2   sn xn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.15 as=0.15 pd=1.58 ps=1.58

* NOR latch, q set when xp falls
xq1    mq sn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2    q qb mq vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3    q sn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.15 as=0.15 pd=1.58 ps=1.58
xq4    q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.15 as=0.15 pd=1.58 ps=1.58
xqb1   mqb sp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb2   qb q mqb vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb3   qb sp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.15 as=0.15 pd=1.58 ps=1.58
xqb4   qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+      ad=0.15 as=0.15 pd=1.58 ps=1.58

* wiring
cw_xp  xp vssa 2f
cw_xn  xn vssa 2f
cw_q   q  vssa 2f
cw_qb  qb vssa 2f

.ends comparator
